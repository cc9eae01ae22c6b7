.subckt kabrel_bias IB_CSA IB_SH IB_DISC VDD_SU VDD VSS
* CORE
XM1  VN  VN  VSS VSS sg13_lv_nmos w=20u l=1u ng=4     ; unit diode, IC ~0.3 at 1 uA
XM2  VP  VN  SR  VSS sg13_lv_nmos w=160u l=1u ng=32   ; K = 8 units, same 5 um fingers
XR1  SR  VSS VSS rhigh w=1u l=50u                     ; ~60 kOhm: I0 ~1 uA at tt
XM3  VN  VP  VDD VDD sg13_lv_pmos w=2u l=2u ng=1      ; PMOS unit, long for low CLM error
XM4  VP  VP  VDD VDD sg13_lv_pmos w=2u l=2u ng=1      ; mirror diode, matched to M3
XCVP VP  VDD cap_cmim w=8u l=8u                       ; ~0.1 pF, holds VSG on supply steps

* OUTPUTS
XMO1 IB_CSA  VP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ; 10 x M4 unit, L = 2u for rout
XMO2 IB_SH   VP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ; as XMO1
XMO3 IB_DISC VP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ; as XMO1

* START-UP
XMSD SA  SA  VDD_SU VDD_SU sg13_lv_pmos w=0.15u l=10u ; diode drop, residue / 5-10
XMS1 XS  VN  SA  VDD_SU sg13_lv_pmos w=0.15u l=40u    ; weak pull-up, W/L 1/267
XMS2 XS  VN  VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2    ; pulls XS well below VN
XMS3 VP  XS  VN  VSS sg13_lv_nmos w=1u l=0.5u ng=1    ; kick device, Vgs < 0 once up

* WIRE LOADS
Cw_vn  VN  VSS 5f     ; ~60 um to M1, M2, MS2
Cw_vp  VP  VSS 8f     ; ~100 um to the outputs
Cw_sr  SR  VSS 2f
Cw_xs  XS  VSS 1f
Cw_sa  SA  VSS 1f
.ends kabrel_bias
