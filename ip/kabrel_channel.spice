* kabrel_channel: the whole readout channel, blocks wired and loops closed.
* Not a listed cell: benches .include it (signoff supplies the leaf cells).
*
* Polarity: the pixel collects electrons, so a hit pulls charge out of IN.
* csa_out rises by Q/C_F, the inverting shaper pulls sh_out below VREF, and
* DOUT is high while sh_out is below VTH (= VREF - 90 mV, set by the bench).
*
* Ports
*   IN      detector node (the pixel's 50 fF and its current)
*   RANGE   0 = range A (C_F one unit), 1 = range B (C_F four units)
*   VREF    shaper baseline reference, 0.70 V from the chip (bench: 1 kOhm)
*   VTH     discriminator threshold, VREF - 90 mV (bench: 1 kOhm)
*   DOUT    one rising edge per hit, drives the counter (10 fF)
*   VDD     1.2 V supply (1.08 to 1.32 V)
*   VDD_SU  supply of the bias block's start-up branch; tie to VDD
*           (a separate pin so that its current after start-up can be measured)
*   VSS     ground
.subckt kabrel_channel IN RANGE VREF VTH DOUT VDD VDD_SU VSS
* bias: one 10 uA reference current into each block
xbias ib_csa ib_sh ib_disc VDD_SU VDD VSS kabrel_bias
* CSA: LOOP joined to FB closes the charge loop
xcsa IN csa_out csa_loop csa_loop RANGE ib_csa VDD VSS kabrel_csa
* shaper: OUT joined to FB closes the band-pass loop
xsh csa_out sh_out sh_out VREF ib_sh VDD VSS kabrel_shaper
* discriminator: fires while sh_out (INN) is below VTH (INP)
xdisc VTH sh_out DOUT ib_disc VDD VSS kabrel_disc
.ends kabrel_channel
