* csa_gate: R_F gate coupling of kabrel_csa, share of FB reaching the gate and the load it puts on FB
.include corner_tt.inc
.include ../../ip/kabrel_csa.spice
.options method=gear reltol=1e-4

* SUPPLY AND CLOSED-LOOP COPY FOR IN'S LEVEL
VDD vdd 0 {vdd}
IIB0 vdd ib0 10u
Cd0 in0 0 50f
x0 in0 out0 loop0 loop0 0 ib0 vdd 0 kabrel_csa

* PROBE: IN AND FB HELD AT IN'S LEVEL, AC ON FB
IIBa vdd iba 10u
VINa ina 0 0.7
VFBa fba 0 0.7 ac 1
xa ina outa loopa fba 0 iba vdd 0 kabrel_csa

* THE GATE CAPACITOR ALONE, FOR ITS VALUE AT THE CORNER
VCU cu 0 dc 0 ac 1
XCU cu 0 cap_cmim w=7u l=7u

.control
op
let vin0 = v(in0)
alter vina dc = vin0
alter vfba dc = vin0
op
let rg = 1/(@n.xa.xrg.nsg13_lv_nmos[gds] + @n.xa.xrg2.nsg13_lv_nmos[gds])/1e6
echo "gate.rg_mohm = $&rg"
ac lin 3 1e6 1e8
let k = abs(v(xa.vgc))
let cg = abs(imag(i(vcu)))/(2*pi*frequency)*1e15
let load = cg*(1 - k)
let k1 = k[0]
let k100 = k[2]
let cg1 = cg[0]
let load100 = load[2]
echo "gate.k_1mhz = $&k1"
echo "gate.k_100mhz = $&k100"
echo "gate.cg_ff = $&cg1"
echo "gate.fb_load_100mhz_ff = $&load100"
.endc
.end
