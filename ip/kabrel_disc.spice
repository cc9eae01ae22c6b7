* kabrel_disc -- continuous-time discriminator: linear preamp, gain stage, hysteresis by a steered current
* IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C)
*
* Stage 1 (preamp): NMOS input pair XM1/XM2 (area set by offset against its gate load on sh_out) on a
* 4 x IB tail, cascoded by XMC1/XMC2, into rhigh loads XRA/XRB. The loads keep A and B on low-impedance,
* low-swing nodes (R*C ~0.2 ns): no latch node has to crawl from a rail near the trip point, which is what
* made the previous cross-coupled-load design slow at small overdrive. Gain A/B per input: 4.6 at ss_cold.
* Stage 2: NMOS pair XM21/XM22 with PMOS diode loads, mirrored (XM8 from P1; XM7 -> XM9/XM10 from P2)
* into the rail-to-rail node O1, then inverters to O2, OUT and O3.
* Hysteresis: the switch pair XS1/XS2, driven by O3/O2, sinks I_h (XMH) from whichever stage-1 load
* holds the present state, so the pair must tip the stage-1 currents by I_h before the output flips:
* trip points +/- I_h/gm1. I_h is a copy of (VDD - Vgs)/R (XRH, XMHD) rather than of IB: against the
* PTAT, process-following IB this cancels most of the spread of I_h/gm1 (16.5-23.8 mV over corners).
* The cascodes keep the pair drains still while A/B step by I_h*R at each flip (no kickback onto INN).
* IB: 10 uA from kabrel_bias, terminated in the NMOS diode XMB.
*
* Ports (fixed order): INP INN OUT IB VDD VSS
.subckt kabrel_disc INP INN OUT IB VDD VSS
* ---- bias ----
XMB  IB   IB   VSS  VSS sg13_lv_nmos w=4u l=1u ng=2      ; IB diode, 10 uA: VGS ~0.36 V at tt; L=1u for mirror accuracy
XMT  TAIL IB   VSS  VSS sg13_lv_nmos w=16u l=1u ng=10    ; stage-1 tail = 4 x IB = 40 uA: gm1 for gain and speed; 5 x IB went over the 100 uA budget with stage 2
XRV  VDD  VC   VSS rhigh w=0.5u l=37u                    ; ~100 kOhm: ~2 uA into the VC diode (1.1 uA at ss_cold to ~2.6 uA at ff_hot)
XMV  VC   VC   TAIL VSS sg13_lv_nmos w=0.3u l=6u ng=1    ; VC = TAIL + Vgs(2 uA, W/L 0.05): pair Vds ~0.2 V, follows corner and common mode
XCV  VC   TAIL cap_cmim w=4u l=4u                        ; ~25 fF: holds VC on TAIL while A/B step through the cascodes' Cgd
* ---- stage 1: input pair (separate matched instances), cascodes, rhigh loads ----
XM1  DA   INP  TAIL VSS sg13_lv_nmos w=13u l=0.45u ng=4  ; WL=5.85 um2 (offset ~1.9 mV from the pair); W/L=29 keeps the pair nearer weak inversion (less hysteresis spread than 12u/0.5u)
XM2  DB   INN  TAIL VSS sg13_lv_nmos w=13u l=0.45u ng=4  ; matched to XM1 (own mismatch draw); its gate is the load on sh_out: 20-27 fF
XMC1 A    VC   DA   VSS sg13_lv_nmos w=8u l=0.2u ng=2    ; cascode: holds DA still while A steps (no Miller, no kickback onto INP = VTH)
XMC2 B    VC   DB   VSS sg13_lv_nmos w=8u l=0.2u ng=2    ; cascode: holds DB still while B steps (kickback onto INN = sh_out)
XRA  VDD  A    VSS rhigh w=1u l=10u                      ; ~14 kOhm: gain gm1*R ~4.6 (ss_cold); I_tail*R <= 0.6 V keeps the held side out of triode at ff_hot
XRB  VDD  B    VSS rhigh w=1u l=10u                      ; matched to XRA
* ---- hysteresis current, steered by the output state ----
XRH  VDD  NH   VSS rhigh w=0.5u l=90u                    ; ~245 kOhm: (VDD - Vgs)/R ~3 uA at tt; falls against IB at hot and ff, flattening the hysteresis over corners
XMHD NH   NH   VSS  VSS sg13_lv_nmos w=1u l=1u ng=1      ; diode for the I_h reference
XMH  HS   NH   VSS  VSS sg13_lv_nmos w=1.05u l=1u ng=1   ; I_h = 1.05 x reference: sets the 16.5-23.8 mV hysteresis (width scales with W)
XS1  A    O3   HS   VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; switch: I_h from A while OUT is high (holds A low)
XS2  B    O2   HS   VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; switch: I_h from B while OUT is low (holds B low)
* ---- stage 2: pair with diode loads, mirrored to the rail-to-rail node O1 ----
XMT2 T2   IB   VSS  VSS sg13_lv_nmos w=7u l=1u ng=2      ; stage-2 tail = 1.75 x IB: current for the O1 slew (the largest part of the delay); 2 x IB went over the 100 uA budget
XM21 P1   B    T2   VSS sg13_lv_nmos w=4u l=0.3u ng=2    ; stage-2 pair, WL=1.2 um2: its offset is divided by the stage-1 gain
XM22 P2   A    T2   VSS sg13_lv_nmos w=4u l=0.3u ng=2    ; matched to XM21
XD21 P1   P1   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1    ; diode load, 0.42 um2: offset 4.6 mV vs 5.5 mV at 1u/0.2u; 2u/0.4u gave 4.1 mV but missed a 7.5 ns frame
XD22 P2   P2   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1    ; matched to XD21
XM8  O1   P1   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1    ; 1:1 copy of the P1 side: pulls O1 high while INP > INN
XM7  C    P2   VDD  VDD sg13_lv_pmos w=1.4u l=0.3u ng=1    ; 1:1 copy of the P2 side, into the NMOS mirror
XM9  C    C    VSS  VSS sg13_lv_nmos w=0.7u l=0.3u ng=1    ; NMOS diode for the P2 copy; L=0.3u as the PMOS for matching
XM10 O1   C    VSS  VSS sg13_lv_nmos w=0.7u l=0.3u ng=1    ; matched to XM9: pulls O1 low while INN > INP
* ---- inverters: OUT, and O2/O3 for the hysteresis switches ----
XI1N O2   O1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size first inverter: light load on O1
XI1P O2   O1   VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; P/N = 2 centres the trip near VDD/2
XI2N OUT  O2   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; drives 10 fF (counter input + wire): ~60 ps edges
XI2P OUT  O2   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; P/N = 2
XI3N O3   O2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small inverter for XS1's gate: keeps the feedback off the OUT pin
XI3P O3   O2   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; P/N = 2
* ---- estimated wire loads ----
Cw_tail TAIL VSS 2f   ; pair common source to tail, VC diode and XCV (~20 um)
Cw_da   DA   VSS 1f   ; pair drain to cascode source, abutted
Cw_db   DB   VSS 1f   ; pair drain to cascode source, abutted
Cw_vc   VC   VSS 1f   ; cascode gate line (~10 um)
Cw_a    A    VSS 2f   ; A: cascode drain, load, switch, stage-2 gate (~25 um)
Cw_b    B    VSS 2f   ; B: symmetric to A
Cw_hs   HS   VSS 1f   ; switch common source, local
Cw_nh   NH   VSS 1f   ; I_h reference gate line
Cw_t2   T2   VSS 1f   ; stage-2 common source, local
Cw_p1   P1   VSS 1f   ; stage-2 load node to XM8 gate
Cw_p2   P2   VSS 1f   ; stage-2 load node to XM7 gate
Cw_c    C    VSS 1f   ; output-stage mirror node, local
Cw_o1   O1   VSS 1f   ; O1 to first inverter, local
Cw_o2   O2   VSS 1f   ; between inverters and to XS2, local
Cw_o3   O3   VSS 1f   ; O3 to XS1 gate (~10 um)
Cw_ib   IB   VSS 1f   ; IB pin to the diode and the tail gates (the long route is the channel's)
.ends kabrel_disc
