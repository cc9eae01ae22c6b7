* shaper_step: kabrel_shaper pulse response to the CSA output of a 1000 e- hit (range A).
* IN follows the CSA: +VSTEP rising as the integral of a 1.8 ns trapezoid (100 ps edges),
* smoothed by a 0.25 ns pole, decaying with tau_F = 150 ns; driven through 50 Ohm.
* Prints: baseline, peak (mV below baseline), pulse gain, peak time after the hit start,
* settle time (peak to the last instant outside +/-5% of the peak around the baseline),
* overshoot above the baseline (% of peak), supply current at rest.
* Corner: change the include below (corner_tt / ss_cold / ss_hot / ff_cold / ff_hot).
* Range B size: .param vstep=7.5m. Heavier discriminator load: .param cl=40f.
.include corner_tt.inc
.include ../../ip/kabrel_shaper.spice
.param vstep=30m
.csparam vstep_v={vstep}
.param tf=150n
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}
* IB as kabrel_bias gives it: a beta multiplier on rhigh sources I = n*UT*ln(K)/R, i.e.
* 10 uA at tt scaled by T/300.15 K and by 1/R of rhigh at the corner (sensed on a bench rhigh).
VRB rb 0 0.1
XRB rb 0 0 rhigh w=1u l=50u
BIB vdd ib I=10u*((temper+273.15)/300.15)*(-i(VRB))/1.350019e-06
* VREF 0.70 V through 1 kOhm
VREFS vrefs 0 0.70
RREF vrefs vref 1k
* IN rests at 0.5 V (the CSA follower level; C1 blocks it).
* CSA output model: charge 1 pF || 150 k (tau_F) with a 1.8 ns trapezoid, 0.25 ns pole, buffer
IQ 0 q PWL(0 0 1n 0 1.1n {vstep*1p/1.8n} 2.8n {vstep*1p/1.8n} 2.9n 0)
CQ q 0 1p
RQ q 0 {tf/1p}
EQ q1 0 q 0 1
RP q1 q2 250
CP q2 0 1p
EIN ins 0 q2 0 1
VDC ins0 ins 0.5
RIN ins0 in 50
XDUT in out out vref ib vdd 0 kabrel_shaper
* discriminator input and its wiring: 15 fF (target) to 40 fF (first-cut discriminator)
.param cl=15f
CL out 0 {cl}
.save v(out) v(in) i(VDD)
.tran 10p 46n 0 20p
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
