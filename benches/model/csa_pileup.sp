kabrel model bench: CSA output over 200 frames at 30% occupancy (R_F's gate coupling and its return)

.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} thits=0
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice
.include $ROOT/benches/inc/model_hits.inc

VDD vdd 0 {vdd}
Xch in range vref vth dout vdd vdd 0 kabrel_channel
Cdet in 0 50f
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 {vth}
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k
Cload dout 0 10f

.options method=gear reltol=1e-4
.save v(xch.csa_out)
.tran 20p 2u 0 200p

.control
set wr_vecnames
set wr_singlescale
run
wrdata csa_pileup.dat v(xch.csa_out)
.endc
.end
