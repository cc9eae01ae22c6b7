* kabrel_shaper: active band-pass shaper of the kabrel readout channel, IHP SG13G2, 1.2 V.
* Inverting: a rising CSA step on IN gives a negative pulse on OUT below VREF.
* Signal path: C1 (23 cmim units) from IN to the OTA's - input; C2 (1 unit) || R2 (rhigh) from
* FB to that input; + input at VREF; the channel joins OUT to FB. C1 is the only input path, so the
* CSA's DC level (0.2-0.9 V) never reaches the baseline: OUT rests at VREF + OTA offset.
*   H(s) ~ -(C1/C2) * s*tauHP / (1 + s*tauHP*(1 + N/A) + s^2*N*tauHP/wu)
*   tauHP = R2*C2 ~1.3 ns, N = noise gain ~30 (C1, C2, input pair and wiring at the - input),
*   wu = OTA GBW, A = in-band OTA gain gm*Rd.
* With A large the two poles are complex (zeta ~0.55 at GBW ~3 GHz: a 10-15% overshoot that
* breaks the 5% recovery); Rd + Cd on OUT give an in-band loss A ~60 that lifts zeta to ~0.8 and
* has no DC path. Rd and R2 are rhigh and the OTA gm comes from the rhigh beta multiplier
* (weak inversion, gm ~ 1/R), so tauLP, tauHP and gm*Rd track over corners.
* OTA: NMOS-input folded cascode, single ended through a low-voltage cascode NMOS mirror,
* cascode gates from replica-diode + triode-replica stacks that follow the corner.
* Ports (fixed order): IN OUT FB VREF IB VDD VSS.
*   IN   : CSA follower output (AC coupled through C1 only)
*   OUT  : shaper output (baseline VREF), drives the discriminator; the channel joins OUT to FB
*   FB   : feedback network return (R2 || C2 to the summing node)
*   VREF : OTA + input, 0.70 V; gate only, no DC current
*   IB   : 10 uA sourced in by kabrel_bias; ends in an NMOS diode here
* Supply current at tt, 1.2 V: 202 uA from VDD (IB's 10 uA is the bias block's).

.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS

* ---------------- feedback network ----------------
* C1: 23 equal units (1.8x1.8 um = 5.15 fF each, separate instances so each
* has its own mismatch draw); bottom plate (MINUS) on the driven IN side.
XC1_01 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 1/23: 5.15 fF, same unit as C2 so C1/C2 = 23 by count; separate instances, own mismatch draw
XC1_02 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 2/23
XC1_03 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 3/23
XC1_04 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 4/23
XC1_05 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 5/23
XC1_06 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 6/23
XC1_07 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 7/23
XC1_08 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 8/23
XC1_09 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 9/23
XC1_10 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 10/23
XC1_11 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 11/23
XC1_12 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 12/23
XC1_13 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 13/23
XC1_14 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 14/23
XC1_15 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 15/23
XC1_16 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 16/23
XC1_17 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 17/23
XC1_18 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 18/23
XC1_19 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 19/23
XC1_20 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 20/23
XC1_21 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 21/23
XC1_22 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 22/23
XC1_23 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 23/23
XC2    inm FB cap_cmim w=1.8u l=1.8u  $ C2: one unit, 5.15 fF; bottom plate on the low-Z FB side
XR2    inm FB VSS rhigh w=0.5u l=85u  $ R2 ~250 kOhm (1360 ohm/sq): tauHP = R2*C2 ~1.3 ns, short enough that the tail is back inside 5% by ~7 ns at wcs (+25%)

* ---------------- output damping (lossy integrator at signal frequencies) ----------------
XRD    OUT nd VSS rhigh w=0.5u l=15u     $ Rd ~45 kOhm: in-band output loss (gm*Rd ~60) damps the band-pass poles, zeta ~0.55 -> ~0.8; rhigh so gm*Rd holds over corners
XCD    nd VSS cap_cmim w=20u l=20u       $ Cd ~0.63 pF: blocks DC (no current from OUT at rest); Rd*Cd ~28 ns keeps the doublet it makes small and slow

* ---------------- bias from IB ----------------
XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ IB diode, 10 uA: unit NMOS (4/0.5) for all NMOS mirrors, L=0.5 for ro and matching
XMR1  vbp1 IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ 1 unit: 10 uA into the PMOS reference diode
XMR2  vbp2 IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ 1 unit: 10 uA into the PMOS cascode bias diode
XMPB  vbp1 vbp1 VDD  VDD sg13_lv_pmos w=10u l=0.35u ng=2   $ PMOS reference diode, 10 uA: unit PMOS (10/0.35), wide so the fold sources run at Vdsat ~0.13 V
XMPCB vbp2 vbp2 ptr  VDD sg13_lv_pmos w=8u l=0.28u ng=2   $ cascode-bias diode: replica of XMP3 at 10 uA (20u ng=4 at ~25 uA), so vbp2 tracks the cascode Vsg
XMPCT ptr  vbp2 VDD  VDD sg13_lv_pmos w=1.5u l=0.35u ng=1 $ triode replica of the fold source (~1/5 W/L): drops Vdsat + ~0.03 V, splitting the 0.38 V headroom at 1.08 V between fold source and cascode
XMPR3 vbn  vbp1 VDD  VDD sg13_lv_pmos w=10u l=0.35u ng=2   $ 1 PMOS unit: 10 uA into the NMOS cascode bias diode
XMNCB vbn  vbn  ntr  VSS sg13_lv_nmos w=3.2u l=0.28u ng=1 $ cascode-bias diode: replica of XMN3 at 10 uA (8u ng=2 at ~25 uA), so vbn tracks the cascode Vgs
XMNCT ntr  vbn  VSS  VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 $ triode replica of the mirror at 1/4 W/L: holds the mirror Vds ~Vdsat + margin at every corner

* ---------------- OTA core ----------------
XMT   ta   IB   VSS  VSS sg13_lv_nmos w=48u l=0.5u ng=12   $ tail: 12 NMOS units = 120 uA: pair gm ~1.4 mS for GBW ~3 GHz; Vdsat ~0.12 V, 0.19 V spare at ss_cold
XM1   xa   inm  ta   VSS sg13_lv_nmos w=48u l=0.28u ng=8   $ input (-), 60 uA: W/L 171 in weak inversion (gm/Id ~22); WL 13.4 um2 -> sigma dVt ~1.1 mV per device
XM2   xb   VREF ta   VSS sg13_lv_nmos w=48u l=0.28u ng=8   $ input (+): matched to XM1, separate instance (common centroid in layout)
XMP1  xa   vbp1 VDD  VDD sg13_lv_pmos w=70u l=0.35u ng=14  $ fold source A: 7 PMOS units ~85 uA (60 to the pair, ~25 to the cascode); WL 24.5 um2 for offset
XMP2  xb   vbp1 VDD  VDD sg13_lv_pmos w=70u l=0.35u ng=14  $ fold source B: matched to XMP1
XMP3  OUT  vbp2 xa   VDD sg13_lv_pmos w=20u l=0.28u ng=4   $ PMOS cascode A, ~25 uA: wide for Vdsat ~0.14 V (0.38 V headroom at 1.08 V), short L keeps the fold pole high
XMP4  cb   vbp2 xb   VDD sg13_lv_pmos w=20u l=0.28u ng=4   $ PMOS cascode B: matched to XMP3
XMN3  OUT  vbn  na   VSS sg13_lv_nmos w=8u l=0.28u ng=2    $ NMOS cascode A, ~21 uA: Vdsat ~0.13 V so OUT swings linearly down to ~0.36 V at 1.08 V
XMN4  cb   vbn  nb   VSS sg13_lv_nmos w=8u l=0.28u ng=2    $ NMOS cascode B: matched to XMN3
XMN5  na   cb   VSS  VSS sg13_lv_nmos w=6u l=0.5u ng=2     $ mirror output, ~25 uA: W/L 12 raises Vgs for the low-voltage cascode; WL 3 um2, pole ~1.3 GHz
XMN6  nb   cb   VSS  VSS sg13_lv_nmos w=6u l=0.5u ng=2     $ mirror input (diode through XMN4): matched to XMN5

* ---------------- estimated wire loads ----------------
Cw_inm inm VSS 6f    $ summing node: C1/C2 top-plate routing + R2 end, ~60 um of M3/M4
Cw_in  IN  VSS 12f   $ C1 bottom-plate parasitic (~10% of 118 fF) + input route
Cw_fb  FB  VSS 2f    $ C2 bottom plate + R2 end routing
Cw_out OUT VSS 4f    $ output route to FB, Rd and the discriminator
Cw_nd  nd  VSS 1f    $ Rd-Cd joint, a short M2 strap
Cw_xa  xa  VSS 2f    $ fold node A routing (pair drain to cascode source)
Cw_xb  xb  VSS 2f    $ fold node B routing
Cw_ta  ta  VSS 2f    $ tail node routing of the common-centroid pair

.ends kabrel_shaper


