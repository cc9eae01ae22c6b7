kabrel noise: ENC of range A with the 50 fF detector (an estimate from .noise)

.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} thit={2*tframe+1e-9}
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice

* CHANNEL, DETECTOR AND HIT
VDD vdd 0 {vdd}
Xch in range vref vth dout vdd vdd 0 kabrel_channel
Cdet in 0 50f
Idet in 0 dc 0 ac 1 PWL(0 0 {thit} 0 {thit+100e-12} {ihit} {thit+1.8e-9} {ihit} {thit+1.9e-9} 0)

* REFERENCES THROUGH 1 KOHM
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 {vth}
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k
Cload dout 0 10f

* HIT TIME IN NS, FOR THE POST SCRIPT
Vth_mark thmark 0 {thit*1e9}
Rth_mark thmark 0 1meg

* PEAK PER ELECTRON, THEN NOISE AT SH_OUT
* No KLU here: it breaks .noise.
.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(xch.sh_out) v(thmark)
* thit + 40 ns (control lines take no expressions)
tran 10p 61n 0 50p
wrdata noise_tran.dat v(xch.sh_out) v(thmark)
save all
noise v(xch.sh_out) idet dec 20 1k 20g
setplot noise1
wrdata noise_spec.dat onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
