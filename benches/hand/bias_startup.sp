* bias_startup -- kabrel_bias start-up from a supply ramp, NMOS-diode loads on the three outputs
.include corner_tt.inc
.include ../../ip/kabrel_bias.spice

* SUPPLY RAMP AND AMMETERS
* The 100 ns ramp: tramp=100n, same 20 us stop.
.param tramp=10u
Vdd  vdd  0 pwl(0 0 {tramp} {vdd})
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
.save v(vdd) i(Vm1) i(Vm2) i(Vm3) i(Vsu) i(Vdd) v(d1)

* CURRENTS AT 20 US, T_UP AT 90 % OF IB_DISC
.control
tran 10n 20u
meas tran i_csa_a  find i(Vm1) at=19.98u
meas tran i_sh_a   find i(Vm2) at=19.98u
meas tran i_disc_a find i(Vm3) at=19.98u
meas tran i_su_a   find i(Vsu) at=19.98u
meas tran i_tot_a  find i(Vdd) at=19.98u
meas tran v_diode  find v(d1)  at=19.98u
let thr = 0.9*i_disc_a
meas tran t_up_s   when i(Vm3)=$&thr rise=1
let i_csa = i_csa_a*1e6
let i_sh = i_sh_a*1e6
let i_disc = i_disc_a*1e6
let i_su = i_su_a*1e9
let i_own = (-i_tot_a - i_csa_a - i_sh_a - i_disc_a)*1e6
let t_up = t_up_s*1e6
echo "i_csa = $&i_csa"
echo "i_sh = $&i_sh"
echo "i_disc = $&i_disc"
echo "i_su = $&i_su"
echo "i_own = $&i_own"
echo "v_diode = $&v_diode"
echo "t_up = $&t_up"
.endc
.end
