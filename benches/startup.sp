kabrel startup: 10 us supply ramp from 0 V, then the first hit pattern
* Figures (printed by tools/post_startup.py from startup.dat):
*   wrong_frames    frames of the pattern 1 0 0 1 1 0 0 1 1 1 0 0 (from 10 us after the ramp's end)
*                   whose DOUT rising-edge count is not 1 (hit) or 0 (empty)
*   i_startup_na    current into VDD_SU (the bias block's start-up branch) over the 1 us before
*                   the hits: the branch must have turned off (a project row bounds it)
*   idd_ua          the channel's supply current over that 1 us (the bias is up)
* VDD, VDD_SU, VREF and VTH all ramp from 0 V in 10 us; VREF and VTH through 1 kOhm.

.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} tramp=10e-6 thits=20e-6
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice
.include $ROOT/benches/inc/startup_hits.inc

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
* frame length and start of the pattern, as voltages, for the post script
Vtf tfmark 0 {tframe*1e9}
Rtf tfmark 0 1meg
Vtm thmark 0 {thits*1e6}
Rtm thmark 0 1meg

.options method=gear reltol=1e-4
.save v(dout) v(vdd) v(tfmark) v(thmark) i(vdd) i(vsu)
* Steps of at most 2 ns: with 20 ns the solver stalled at IN during the ramp ('timestep too small'
* at ff_cold and at the slow, cold, high-supply crossing) once R_F's gate followed FB.
.tran 100p {thits+nframes*tframe+1e-9} 0 2n

.control
set wr_vecnames
set wr_singlescale
run
wrdata startup.dat v(dout) v(vdd) v(tfmark) v(thmark) i(vdd) i(vsu)
.endc
.end
