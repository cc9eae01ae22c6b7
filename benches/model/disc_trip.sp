kabrel model bench: discriminator trip points and hysteresis, sh_out swept slowly against VTH

.param vref=0.70 vth={vref-0.09}

VDD vdd 0 {vdd}
xbias ib_csa ib_sh ib_disc vdd vdd 0 kabrel_bias
* CSA-like and shaper-like diode loads on the unused bias outputs
XLc ib_csa ib_csa 0 0 sg13_lv_nmos w=2u l=1u
XLs ib_sh ib_sh 0 0 sg13_lv_nmos w=2u l=1u
Xd vth sh dout ib_disc vdd 0 kabrel_disc
Cload dout 0 10f
Vth vth_s 0 {vth}
Rth vth_s vth 1k
Vsh sh 0 {vref}

.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
* down through the firing trip, then back up through the reset trip
dc Vsh 0.66 0.56 -0.0002
wrdata disc_down.dat v(dout) v(vth)
dc Vsh 0.56 0.66 0.0002
wrdata disc_up.dat v(dout) v(vth)
.endc
.end
