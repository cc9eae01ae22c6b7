* csa_rf: kabrel_csa feedback resistor R_F, DC current vs (FB - IN) from 0 to 0.2 V
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4
VDD vdd 0 {vdd}

* CLOSED-LOOP COPY FOR IN'S LEVEL
IIB1 vdd ib1 10u
Cd1 in1 0 50f
xop in1 out1 loop1 loop1 0 ib1 vdd 0 kabrel_csa

* R_F PROBE, FB = IN + VD
* C_F carries no DC current, so the current in VD is R_F's.
IIB2 vdd ib2 10u
VIN in2 0 0.7
VD fb2 in2 0

* ONE C_F UNIT, FOR TAU_F AT THE CORNER
VCU cu 0 dc 0 ac 1
XCU cu 0 cap_cmim w=1.65u l=1.65u
xrf in2 out2 loop2 fb2 0 ib2 vdd 0 kabrel_csa

* R0 FROM 0 TO 2 MV, CURRENT AT 150 MV, SHIFT AT 4.8 NA
.control
op
let vin0 = v(in1)
echo "rf.in_dc_v = $&vin0"
alter vin dc = vin0
ac lin 1 1e6 1e6
let cuf = abs(imag(i(vcu)))/(2*pi*1e6)*1e15
set cuv = "$&cuf"
echo "rf.cunit_ff = $&cuf"
dc vd 0 0.2 0.001
let irf = -i(vd)
meas dc i0 find irf at=0
meas dc i1 find irf at=0.002
meas dc i150 find irf at=0.15
meas dc dv48 when irf=4.8e-9
let r0 = 2e-3/(i1-i0)/1e6
let i0p = i0*1e12
echo "rf.i_at_0_pa = $&i0p"
let i150n = i150*1e9
let dvm = dv48*1000
echo "rf.r0_mohm = $&r0"
let tauf = r0*1e6*$cuv*1e-15*1e9
echo "rf.tau_f_ns = $&tauf"
echo "rf.i_150mv_na = $&i150n"
echo "rf.dv_4n8_mv = $&dvm"
wrdata rf_iv.txt irf
.endc
.end
