kabrel startup: 10 us supply ramp from 0 V, then the first hit pattern

.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} tramp=10e-6 thits=20e-6
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice
* pattern 1 0 0 1 1 0 0 1 1 1 0 0, from 10 us after the ramp's end
.include $ROOT/benches/inc/startup_hits.inc

* SUPPLIES AND REFERENCES RAMP FROM 0 V
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VSU vdd_su 0 PWL(0 0 {tramp} {vdd})
Xch in range vref vth dout vdd vdd_su 0 kabrel_channel
Cdet in 0 50f
Vref vref_s 0 PWL(0 0 {tramp} {vref})
Rref vref_s vref 1k
Vth vth_s 0 PWL(0 0 {tramp} {vth})
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k
Cload dout 0 10f

* FRAME LENGTH AND PATTERN START, FOR THE POST SCRIPT
Vtf tfmark 0 {tframe*1e9}
Rtf tfmark 0 1meg
Vtm thmark 0 {thits*1e6}
Rtm thmark 0 1meg

* RUN
.options method=gear reltol=1e-4
.save v(dout) v(vdd) v(tfmark) v(thmark) i(vdd) i(vsu)
* Steps of at most 2 ns: with 20 ns the solver stalled at IN during the ramp ('timestep too small'
* at ff_cold and at the slow, cold, high-supply crossing) once R_F's gate followed FB.
.tran 100p {thits+nframes*tframe+1e-9} 0 2n

* RECORD FOR TOOLS/POST_STARTUP.PY
.control
set wr_vecnames
set wr_singlescale
run
wrdata startup.dat v(dout) v(vdd) v(tfmark) v(thmark) i(vdd) i(vsu)
.endc
.end
