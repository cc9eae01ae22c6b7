kabrel offset: shaper baseline plus discriminator offset, referred to the shaper output

.param vref=0.70

.include $ROOT/ip/kabrel_channel.spice

* CHANNEL AT REST
VDD vdd 0 {vdd}
Xch in range vref vth dout vdd vdd 0 kabrel_channel
Cdet in 0 50f

* VTH RAMP THROUGH THE TRIP POINT
* VTH rises slowly, as sh_out falls against it on a hit. It sits 50 ns at VREF - 30 mV so that
* DOUT starts low, then rises at 0.15 mV/ns, which adds the same small lag to every sample.
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 PWL(0 {vref-0.03} 50n {vref-0.03} 450n {vref+0.03})
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k
Cload dout 0 10f

* RUN
* Steps of at most 0.2 ns: with 1 ns the solver stalled at the bias node in 2 of 60 mismatch
* samples as the discriminator flipped.

.options method=gear reltol=1e-4
.save v(dout) v(vth) v(vref) v(vdd) v(xch.sh_out)
.tran 100p 450n 0 0.2n

* RECORD FOR TOOLS/POST_OFFSET.PY
* The run stops once DOUT is high: the post script reads only up to the first rise, and the rest of
* the ramp took 40% of the run.
.control
set wr_vecnames
set wr_singlescale
stop when v(dout) > 0.8
run
wrdata offset.dat v(dout) v(vth) v(vref) v(vdd) v(xch.sh_out)
.endc
.end
