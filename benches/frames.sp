kabrel frames: range-A hit pattern after a 30%-occupancy lead-in, one DOUT edge per hit frame
* Figures (printed by tools/post_frames.py from frames.dat):
*   wrong_frames  counted frames whose DOUT rising-edge count (at VDD/2) is not 1 (hit) or 0 (empty)
*   power_mw      mean supply power over the counted frames
*   csa_shift_mv  mean csa_out over the counted frames less its level at rest (R_F carrying the
*                 30%-occupancy mean current; a project row bounds it)
*   least_excursion_mv  least depth of sh_out below VREF in a counted hit frame (a project row bounds it)
*   latest_fall_ns      latest DOUT fall after the start of its rising edge's frame (a project row bounds it)
* Stimulus: the detector is 50 fF in parallel with the hit current (benches/inc/frames_hits.inc,
* generated from tests/cases/frames_pattern.txt): 120 lead-in frames at 30% occupancy (at least
* 3 tau_F, so the CSA output sits at its pile-up level), then the 28 counted frames.
* Electrons are collected: each hit pulls 160 aC out of IN; sh_out pulses below VREF and DOUT is
* high while sh_out is below VTH = VREF - 90 mV. VREF, VTH and RANGE come through 1 kOhm; DOUT
* drives 10 fF (the counter's input and wire). The run goes one frame past the last one, so that
* a pulse in the last frame is seen to end.

.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} thits=0
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice
.include $ROOT/benches/inc/frames_hits.inc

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
* the frame length, as a voltage in ns, for the post script
Vtf tfmark 0 {tframe*1e9}
Rtf tfmark 0 1meg

.options method=gear reltol=1e-4
.save v(dout) v(xch.sh_out) v(xch.csa_out) v(vdd) v(vref) v(tfmark) i(vdd)
.tran 20p {(nframes+1)*tframe} 0 100p

.control
set wr_vecnames
set wr_singlescale
run
wrdata frames.dat v(dout) v(xch.sh_out) v(xch.csa_out) v(vdd) v(vref) v(tfmark) i(vdd)
.endc
.end
