kabrel frames: range-A hit pattern after a 30%-occupancy lead-in, one DOUT edge per hit frame

.param tframe=10e-9
.param qhit=160e-18 ihit={qhit/1.8e-9} thits=0
.param vref=0.70 vth={vref-0.09}

.include $ROOT/ip/kabrel_channel.spice
* 120 lead-in frames at 30% occupancy (at least 3 tau_F), then the 28 counted frames
.include $ROOT/benches/inc/frames_hits.inc

* CHANNEL AND DETECTOR
VDD vdd 0 {vdd}
Xch in range vref vth dout vdd vdd 0 kabrel_channel
Cdet in 0 50f

* REFERENCES THROUGH 1 KOHM
Vref vref_s 0 {vref}
Rref vref_s vref 1k
Vth vth_s 0 {vth}
Rth vth_s vth 1k
Vrange range_s 0 0
Rrange range_s range 1k

* COUNTER INPUT AND WIRE
Cload dout 0 10f

* FRAME LENGTH IN NS, FOR THE POST SCRIPT
Vtf tfmark 0 {tframe*1e9}
Rtf tfmark 0 1meg

* RUN
* The run goes one frame past the last, so that a pulse in the last frame is seen to end.
.options method=gear reltol=1e-4
.save v(dout) v(xch.sh_out) v(xch.csa_out) v(vdd) v(vref) v(tfmark) i(vdd)
.tran 20p {(nframes+1)*tframe} 0 100p

* RECORD FOR TOOLS/POST_FRAMES.PY
.control
set wr_vecnames
set wr_singlescale
run
wrdata frames.dat v(dout) v(xch.sh_out) v(xch.csa_out) v(vdd) v(vref) v(tfmark) i(vdd)
.endc
.end
