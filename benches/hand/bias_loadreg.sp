* bias_loadreg -- kabrel_bias output current vs output voltage (IB_DISC forced 0.3 -> 0.8 V)
.include corner_tt.inc
.include ../../ip/kabrel_bias.spice

* SUPPLY AND AMMETERS
Vdd  vdd  0 {vdd}
Vm1  o1 d1 0
Vm2  o2 d2 0

* CLIENT DIODES, IB_DISC FORCED
XL1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u                     ; CSA-like input diode
XL2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u                     ; shaper-like input diode
Vo3  o3 0 0.45                                           ; client diodes sit at 0.35-0.6 V
X1 o1 o2 o3 vdd vdd 0 kabrel_bias
.options method=gear reltol=1e-4

* SWEEP 0.3 TO 0.8 V
.control
dc Vo3 0.3 0.8 0.01
let io = i(Vo3)*1e6
meas dc i030 find io at=0.3
meas dc i045 find io at=0.45
meas dc i060 find io at=0.6
meas dc i080 find io at=0.8
let dpc = (i080 - i030)/i045*100
echo "loadreg_0p3_0p8_pct = $&dpc"
.endc
.end
