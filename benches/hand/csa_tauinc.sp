* csa_tauinc: 1/e decay of a 200 e- step on the closed-loop CSA carrying the 30%-occupancy mean current (4.8 nA)
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IIB0 vdd ib0 10u
IIB1 vdd ib1 10u

* AT REST, FOR THE LEVEL
Cd0 in0 0 50f
xcsa0 in0 out0 loop0 loop0 0 ib0 vdd 0 kabrel_csa

* CARRYING 4.8 NA
Cd1 in1 0 50f
xcsa1 in1 out1 loop1 loop1 0 ib1 vdd 0 kabrel_csa
Imean in1 0 4.8n
Ihit1 in1 0 pwl(0 0 100n 0 100.1n 32n 101.1n 32n 101.2n 0)

.save v(loop0) v(loop1)
.tran 0.2n 1100n 0 1n

.control
run
meas tran base0 find v(loop0) at=99n
meas tran base1 find v(loop1) at=99n
meas tran top1 find v(loop1) at=105n
let e1 = base1 + (top1-base1)/exp(1)
meas tran t1 when v(loop1)=e1 fall=1 from=105n
let tau1 = (t1-105n)*1e9
let step1 = (top1-base1)*1000
let shift = (base1-base0)*1000
echo "tauinc.tau_mean_ns = $&tau1"
echo "tauinc.step_mv = $&step1"
echo "tauinc.shift_mv = $&shift"
wrdata tauinc.txt v(loop1)
.endc
.end
