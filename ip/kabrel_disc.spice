.subckt kabrel_disc INP INN OUT IB VDD VSS
* BIAS
XMB  IB   IB   VSS  VSS sg13_lv_nmos w=4u l=1u ng=2      ; IB diode, 10 uA; L=1u for mirror accuracy
XMT  TAIL IB   VSS  VSS sg13_lv_nmos w=16u l=1u ng=10    ; stage-1 tail, 4 x IB
XRV  VDD  VC   VSS rhigh w=0.5u l=37u                    ; ~2 uA into the VC diode
XMV  VC   VC   TAIL VSS sg13_lv_nmos w=0.3u l=6u ng=1    ; VC = TAIL + Vgs: pair Vds 0.13-0.29 V when switched
XCV  VC   TAIL cap_cmim w=4u l=4u                        ; holds VC on TAIL while A/B step

* STAGE 1
XM1  DA   INP  TAIL VSS sg13_lv_nmos w=13u l=0.45u ng=4  ; 5.85 um2: area capped by the load on sh_out
XM2  DB   INN  TAIL VSS sg13_lv_nmos w=13u l=0.45u ng=4  ; matched to XM1; sh_out load 17-30 fF
XMC1 A    VC   DA   VSS sg13_lv_nmos w=8u l=0.2u ng=2    ; cascode: no kickback onto INP
XMC2 B    VC   DB   VSS sg13_lv_nmos w=8u l=0.2u ng=2    ; cascode: no kickback onto INN; 3u starved XM2 of Vds
XRA  VDD  A    VSS rhigh w=1.4u l=14u                    ; ~14 kOhm, 20 um2: load mismatch halved
XRB  VDD  B    VSS rhigh w=1.4u l=14u                    ; matched to XRA

* HYSTERESIS
XRH  VDD  NH   VSS rhigh w=0.5u l=180u                   ; (VDD - Vgs)/R falls against IB at hot and ff
XMHD NH   NH   VSS  VSS sg13_lv_nmos w=0.5u l=1u ng=1    ; I_h reference diode, ~1.4 uA at tt
XMH  HS   NH   VSS  VSS sg13_lv_nmos w=2.1u l=1u ng=1    ; I_h = 4.2 x reference sets the window
* XS1 draws I_h from A only while OUT is high, so the firing trip sits at balance and the whole
* window lies on the reset side. With OUT low XMH rests in triode at no current.
XS1  A    OUT  HS   VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; OUT is full swing

* STAGE 2
XMT2 T2   IB   VSS  VSS sg13_lv_nmos w=6u l=1u ng=2      ; 1.5 x IB, flows again in XRF: power-limited
XM21 P1   B    T2   VSS sg13_lv_nmos w=4u l=0.3u ng=2    ; 1.2 um2, the largest gate load on A/B
XM22 P2   A    T2   VSS sg13_lv_nmos w=4u l=0.3u ng=2    ; matched to XM21
XD21 P1   P1   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1  ; diode load; 2u/0.4u costs 0.25 ns
XD22 P2   P2   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1  ; matched to XD21
XM8  O1   P1   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1  ; 1:1 copy of the P1 side
XM7  C    P2   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1  ; 1:1 copy of the P2 side
XM9  C    C    VSS  VSS sg13_lv_nmos w=0.8u l=0.7u ng=1  ; 0.56 um2 and long: low gm/I cuts its offset share
XM10 O1   C    VSS  VSS sg13_lv_nmos w=0.8u l=0.7u ng=1  ; matched to XM9

* OUTPUT INVERTERS
XI1N O2   O1   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; with XRF holds O1 near its trip
XI1P O2   O1   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ; wide pair: low O1 impedance
XRF  O2   O1   VSS rhigh w=0.5u l=24u                    ; ~70 kOhm: O1 swings 0.75 V, O2 rail to rail
XI2N OUT  O2   VSS  VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; drives 10 fF; low trip: OUT falls sooner
XI2P OUT  O2   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; P/N = 1.4

* WIRE LOADS
Cw_tail TAIL VSS 2f
Cw_da   DA   VSS 1f
Cw_db   DB   VSS 1f
Cw_vc   VC   VSS 1f
Cw_a    A    VSS 2f
Cw_b    B    VSS 2f
Cw_hs   HS   VSS 1f
Cw_nh   NH   VSS 1f
Cw_t2   T2   VSS 1f
Cw_p1   P1   VSS 1f
Cw_p2   P2   VSS 1f
Cw_c    C    VSS 1f
Cw_o1   O1   VSS 1f
Cw_o2   O2   VSS 1f
Cw_ib   IB   VSS 1f
.ends kabrel_disc
