* shaper_step: kabrel_shaper pulse response to the CSA output of a 1000 e- hit (range A).
.include corner_tt.inc
.include ../../ip/kabrel_shaper.spice
* range B: vstep=7.5m
.param vstep=30m
.csparam vstep_v={vstep}
.param tf=150n
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
* IB as kabrel_bias gives it: 10 uA at tt scaled by T/300.15 K and by 1/R of a bench rhigh
VDD vdd 0 {vdd}
VRB rb 0 0.1
XRB rb 0 0 rhigh w=1u l=50u
BIB vdd ib I=10u*((temper+273.15)/300.15)*(-i(VRB))/1.350019e-06
VREFS vrefs 0 0.70
RREF vrefs vref 1k

* CSA OUTPUT MODEL
* A 1.8 ns trapezoid into 1 pF || 150 kOhm (tau_F), a 0.25 ns pole, and a buffer resting at
* 0.5 V through 50 Ohm
IQ 0 q PWL(0 0 1n 0 1.1n {vstep*1p/1.8n} 2.8n {vstep*1p/1.8n} 2.9n 0)
CQ q 0 1p
RQ q 0 {tf/1p}
EQ q1 0 q 0 1
RP q1 q2 250
CP q2 0 1p
EIN ins 0 q2 0 1
VDC ins0 ins 0.5
RIN ins0 in 50

* BLOCK AND LOAD
* discriminator input and wiring: 15 fF target, 40 fF for the first-cut discriminator
XDUT in out out vref ib vdd 0 kabrel_shaper
.param cl=15f
CL out 0 {cl}
.save v(out) v(in) i(VDD)
.tran 10p 46n 0 20p

* PEAK, GAIN, SETTLE, OVERSHOOT, SUPPLY
.control
run
meas tran base avg v(out) from=0.5n to=1n
let dv = base - v(out)
let win = time gt 1n
let pk = vecmax(dv*win)
let tpk = vecmax((dv ge pk)*time)
let tpk_hit = tpk - 1n
let gain = pk/vstep_v
* settle: last sample after the peak outside +/-5% of the peak around the baseline
let outside = abs(dv) gt (0.05*pk)
let after = time gt tpk
let tl = vecmax(outside*after*time)
let tset = tl - tpk
meas tran ovs min dv from=1n to=46n
let ovs_pct = -100*ovs/pk
meas tran idd avg i(VDD) from=0.2n to=1n
let idd_ua = -idd*1e6
let pk_mv = pk*1e3
let base_mv = base*1e3
let tpk_ns = tpk_hit*1e9
let tset_ns = tset*1e9
echo "RESULT base_mV $&base_mv peak_mV $&pk_mv gain $&gain tpeak_ns $&tpk_ns settle_ns $&tset_ns overshoot_pct $&ovs_pct idd_uA $&idd_ua"
wrdata step_out.txt v(out) v(in)
.endc
.end
