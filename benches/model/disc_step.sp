kabrel model bench: discriminator delay, sh_out stepped from VREF to past the firing trip and back

.param vref=0.70 vth={vref-0.09}
* trip: sh_out at the firing trip, set by the model bench from its disc_trip run
.param trip=0.60

VDD vdd 0 {vdd}
xbias ib_csa ib_sh ib_disc vdd vdd 0 kabrel_bias
XLc ib_csa ib_csa 0 0 sg13_lv_nmos w=2u l=1u
XLs ib_sh ib_sh 0 0 sg13_lv_nmos w=2u l=1u
Xd vth sh dout ib_disc vdd 0 kabrel_disc
Cload dout 0 10f
Vth vth_s 0 {vth}
Rth vth_s vth 1k

* OVERDRIVE STEPS
* 10, 20, 50 and 100 mV past the trip, 50 ps edges, one every 20 ns, each held 10 ns
Vsh sh 0 PWL(0 {vref}
+ 5n {vref} 5.05n {trip-0.01} 15n {trip-0.01} 15.05n {vref}
+ 25n {vref} 25.05n {trip-0.02} 35n {trip-0.02} 35.05n {vref}
+ 45n {vref} 45.05n {trip-0.05} 55n {trip-0.05} 55.05n {vref}
+ 65n {vref} 65.05n {trip-0.1} 75n {trip-0.1} 75.05n {vref})

.options method=gear reltol=1e-4
.save v(sh) v(dout) v(vth)
.tran 5p 85n 0 20p

.control
set wr_vecnames
set wr_singlescale
run
wrdata disc_step.dat v(sh) v(dout) v(vth)
.endc
.end
