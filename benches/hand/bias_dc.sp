* bias_dc -- kabrel_bias output currents vs supply (DC sweep 0 -> 1.32 V), NMOS-diode loads
.include corner_tt.inc
.include ../../ip/kabrel_bias.spice

* SUPPLY AND AMMETERS
Vdd  vdd  0 {vdd}
Vsu  vdd  vsu 0                                         ; ammeter into VDD_SU (tied to VDD as in the channel)
Vm1  o1 d1 0
Vm2  o2 d2 0
Vm3  o3 d3 0

* CLIENT DIODES AND BLOCK
XL1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u                     ; CSA-like input diode
XL2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u                     ; shaper-like input diode
XL3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u                     ; disc-like input diode
X1 o1 o2 o3 vsu vdd 0 kabrel_bias
.options method=gear reltol=1e-4

* OPERATING POINT, THEN VDD SWEEP
.control
op
let i_csa = i(Vm1)*1e6
let i_sh = i(Vm2)*1e6
let i_disc = i(Vm3)*1e6
let i_su = i(Vsu)*1e9
let i_own = (-i(Vdd) - i(Vm1) - i(Vm2) - i(Vm3))*1e6
echo "op: i_csa_uA = $&i_csa i_sh_uA = $&i_sh i_disc_uA = $&i_disc i_su_nA = $&i_su i_own_uA = $&i_own"
dc Vdd 0 1.32 0.01
let idisc = i(Vm3)*1e6
wrdata bias_dc.txt idisc
meas dc i080 find i(Vm3) at=0.8
meas dc i090 find i(Vm3) at=0.9
meas dc i100 find i(Vm3) at=1.0
meas dc i108 find i(Vm3) at=1.08
meas dc i120 find i(Vm3) at=1.2
meas dc i132 find i(Vm3) at=1.32
.endc
.end
