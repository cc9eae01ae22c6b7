.subckt kabrel_channel IN RANGE VREF VTH DOUT VDD VDD_SU VSS
* BIAS
xbias ib_csa ib_sh ib_disc VDD_SU VDD VSS kabrel_bias

* CSA, LOOP TO FB
xcsa IN csa_out csa_loop csa_loop RANGE ib_csa VDD VSS kabrel_csa

* SHAPER, OUT TO FB
xsh csa_out sh_out sh_out VREF ib_sh VDD VSS kabrel_shaper

* DISCRIMINATOR
xdisc VTH sh_out DOUT ib_disc VDD VSS kabrel_disc
.ends kabrel_channel
