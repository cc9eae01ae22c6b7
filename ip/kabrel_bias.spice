* kabrel_bias -- self-biased beta-multiplier current reference, IHP SG13G2, 1.2 V
*
* Core: NMOS M1 (1 unit, diode) / M2 (K = 8 units) in weak-to-moderate inversion,
* R1 (rhigh) in M2's source, PMOS 1:1 mirror M3/M4 on top. Core branch current
*   I0 = n*U_T*ln(K)/R1   (~1 uA per branch at tt)
* so a weak-inversion gm biased from it, gm = I/(n*U_T) ~ ln(K)/R1, follows 1/R of rhigh.
* Outputs: three separate PMOS mirror devices (10x the core PMOS unit) SOURCE
* 10 uA each from VDD into the client block's NMOS diode (0.35-0.6 V).
* Start-up: MS1-MS2 form a starved inverter on VN powered from VDD_SU; while VN = 0
* node XS rises and MS3 pulls current from VP into VN; once the core runs VN turns MS2
* on, XS falls below VN and MS3 is cut off (Vgs < 0). The only residue is MS1's
* current, held below 100 nA by its length and by its gate sitting on VN.
*
* Ports (fixed order): IB_CSA IB_SH IB_DISC VDD_SU VDD VSS
.subckt kabrel_bias IB_CSA IB_SH IB_DISC VDD_SU VDD VSS
* ---- core ----
XM1  VN  VN  VSS VSS sg13_lv_nmos w=20u l=1u ng=4     ; unit, W/L=20: IC~0.3 at 1 uA; sigma(Vt)~0.9 mV vs ~70 mV dVgs
XM2  VP  VN  SR  VSS sg13_lv_nmos w=160u l=1u ng=32   ; K=8 units of M1 (same 5 um fingers): n*U_T*ln8 ~ 70 mV across R1
XR1  SR  VSS VSS rhigh w=1u l=50u                     ; R1 ~ 60 kOhm sets I0 = n*U_T*ln8/R1 ~ 1 uA at tt
XM3  VN  VP  VDD VDD sg13_lv_pmos w=2u l=2u ng=1      ; PMOS unit, L=2u keeps the CLM error between the branches small
XM4  VP  VP  VDD VDD sg13_lv_pmos w=2u l=2u ng=1      ; mirror diode, matched to M3
XCVP VP  VDD cap_cmim w=8u l=8u                       ; ~0.1 pF: filters VP (mirror gate) against VDD, holds VSG on supply steps; small enough for a fast start
* ---- outputs: 10 uA each, sourced from VDD ----
XMO1 IB_CSA  VP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ; 10x M4 unit -> 10 uA; L=2u for output resistance (Vsd >= 0.2 V left at 1.08 V)
XMO2 IB_SH   VP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ; as XMO1, separate device per client
XMO3 IB_DISC VP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ; as XMO1, separate device per client
* ---- start-up (branch supplied from VDD_SU) ----
XMSD SA  SA  VDD_SU VDD_SU sg13_lv_pmos w=0.15u l=10u ; diode drop (~0.35 V at nA) lowers MS1's VSG: residue / 5..10
XMS1 XS  VN  SA  VDD_SU sg13_lv_pmos w=0.15u l=40u    ; weak pull-up, W/L=1/267; gate on VN so it weakens once VN rises
XMS2 XS  VN  VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2    ; once VN is up (>=0.1 V), sinks MS1's residue with XS well below VN
XMS3 VP  XS  VN  VSS sg13_lv_nmos w=1u l=0.5u ng=1    ; kick device: VP -> VN while XS high; Vgs = XS-VN < 0 after start-up
* ---- estimated wire loads ----
Cw_vn  VN  VSS 5f     ; VN routing across M1/M2/MS2 gates (~60 um)
Cw_vp  VP  VSS 8f     ; VP routing to the three output mirrors (~100 um)
Cw_sr  SR  VSS 2f     ; M2 source to R1
Cw_xs  XS  VSS 1f     ; start-up node, local
Cw_sa  SA  VSS 1f     ; start-up node, local
.ends kabrel_bias
