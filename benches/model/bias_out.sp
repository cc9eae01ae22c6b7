kabrel model bench: the bias block's three output currents at rest, each into its block's input diode

VDD vdd 0 {vdd}
xbias ib_csa ib_sh ib_disc vdd vdd 0 kabrel_bias

* LOADS: COPIES OF THE BLOCKS' IB DIODES, EACH BEHIND AN AMMETER
Vcsa ib_csa d_csa 0
XDcsa d_csa d_csa 0 0 sg13_lv_nmos w=1.5u l=1u ng=1
Vsh ib_sh d_sh 0
XDsh d_sh d_sh 0 0 sg13_lv_nmos w=2.7u l=0.5u ng=1
Vdisc ib_disc d_disc 0
XDdisc d_disc d_disc 0 0 sg13_lv_nmos w=4u l=1u ng=2

.options method=gear reltol=1e-4

.save i(vcsa) i(vsh) i(vdisc)
.tran 1n 100n

* RECORD: the currents at rest, taken from a transient, as the kit notes advise for idle currents
.control
set wr_vecnames
set wr_singlescale
run
wrdata bias_out.dat i(vcsa) i(vsh) i(vdisc)
.endc
.end
