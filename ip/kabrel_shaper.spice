.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS

* FEEDBACK NETWORK
* C1: 43 equal units (1.8x1.8 um = 5.15 fF each, separate instances so each
* has its own mismatch draw); bottom plate (MINUS) on the driven IN side.
XC1_01 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 1/43: 5.15 fF, same unit as C2 so C1/C2 = 43 by count (pulse gain ~9 with tauHP 0.87 ns on the CSA's ~1.5 ns rise); separate instances, own mismatch draw
XC1_02 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 2/43
XC1_03 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 3/43
XC1_04 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 4/43
XC1_05 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 5/43
XC1_06 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 6/43
XC1_07 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 7/43
XC1_08 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 8/43
XC1_09 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 9/43
XC1_10 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 10/43
XC1_11 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 11/43
XC1_12 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 12/43
XC1_13 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 13/43
XC1_14 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 14/43
XC1_15 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 15/43
XC1_16 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 16/43
XC1_17 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 17/43
XC1_18 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 18/43
XC1_19 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 19/43
XC1_20 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 20/43
XC1_21 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 21/43
XC1_22 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 22/43
XC1_23 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 23/43
XC1_24 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 24/43
XC1_25 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 25/43
XC1_26 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 26/43
XC1_27 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 27/43
XC1_28 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 28/43
XC1_29 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 29/43
XC1_30 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 30/43
XC1_31 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 31/43
XC1_32 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 32/43
XC1_33 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 33/43
XC1_34 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 34/43
XC1_35 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 35/43
XC1_36 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 36/43
XC1_37 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 37/43
XC1_38 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 38/43
XC1_39 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 39/43
XC1_40 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 40/43
XC1_41 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 41/43
XC1_42 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 42/43
XC1_43 inm IN cap_cmim w=1.8u l=1.8u  $ C1 unit 43/43
XC2    inm FB cap_cmim w=1.8u l=1.8u  $ C2: one unit, 5.15 fF; bottom plate on the low-Z FB side
XR2    inm FB VSS rhigh w=0.5u l=48u  $ R2 156 kOhm at tt: tauHP = R2*C2 = 0.80 ns (1.16 ns ss_cold, 0.48 ns ff_hot); shorter than 0.87 ns for a shorter pulse and less pile-up area at ss; l 44 cost 2 e- more ENC at ff_hot

* OUTPUT DAMPING
XRD    OUT nd VSS rhigh w=0.5u l=13u  $ Rd 42.5 kOhm at tt: in-band loss gm*Rd ~100 with the 1.5x OTA current; l 14.5 overshot past 5% at ss_cold; rhigh so gm*Rd holds over corners
XCD    nd VSS cap_cmim w=28u l=28u    $ Cd 1.18 pF: blocks DC (no current from OUT at rest); Rd*Cd ~44 ns keeps the doublet small and slow (0.63 pF left 0.2-0.4 ns more settling at ff_cold)

* BIAS FROM IB
XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=2.7u l=0.5u ng=1   $ IB diode, 10 uA: 2/3 of the unit NMOS (4/0.5), so every mirror runs 1.48x IB (gm, speed at ss); L=0.5 for ro and matching
XMR1  vbp1 IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ 1 unit: 14.8 uA into the PMOS reference diode
XMR2  vbp2 IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ 1 unit: 14.8 uA into the PMOS cascode bias diode
XMPB  vbp1 vbp1 VDD  VDD sg13_lv_pmos w=10u l=0.35u ng=2   $ PMOS reference diode, 10 uA: unit PMOS (10/0.35), wide so the fold sources run at Vdsat ~0.13 V
XMPCB vbp2 vbp2 ptr  VDD sg13_lv_pmos w=8u l=0.28u ng=2   $ cascode-bias diode: replica of XMP3 at 15 uA (20u ng=4 at ~37 uA), so vbp2 tracks the cascode Vsg
XMPCT ptr  vbp2 VDD  VDD sg13_lv_pmos w=2u l=0.35u ng=1   $ triode replica of the fold source (~1/4 W/L): splits the 0.38 V headroom at 1.08 V between fold source and cascode (1.5u left XMP3 22 mV in triode at ss_hot with 1.5x current)
XMPR3 vbn  vbp1 VDD  VDD sg13_lv_pmos w=10u l=0.35u ng=2   $ 1 PMOS unit: 15 uA into the NMOS cascode bias diode
XMNCB vbn  vbn  ntr  VSS sg13_lv_nmos w=3.2u l=0.28u ng=1 $ cascode-bias diode: replica of XMN3 at 15 uA (8u ng=2 at ~37 uA), so vbn tracks the cascode Vgs
XMNCT ntr  vbn  VSS  VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 $ triode replica of the mirror at 1/4 W/L: holds the mirror Vds ~Vdsat + margin at every corner

* OTA CORE
XMT   ta   IB   VSS  VSS sg13_lv_nmos w=64u l=0.5u ng=16   $ tail: 16 NMOS units on the 2/3 diode = 237 uA: pair gm ~2.5 mS; 160 uA left the pulse 1.4x longer at ss_cold than at tt
XM1   xa   inm  ta   VSS sg13_lv_nmos w=48u l=0.28u ng=8   $ input (-), 80 uA: W/L 171 in weak inversion (gm/Id ~22); WL 13.4 um2 -> sigma dVt ~1.1 mV per device
XM2   xb   VREF ta   VSS sg13_lv_nmos w=48u l=0.28u ng=8   $ input (+): matched to XM1, separate instance (common centroid in layout)
XMP1  xa   vbp1 VDD  VDD sg13_lv_pmos w=90u l=0.35u ng=18  $ fold source A: 9 PMOS units ~155 uA (118 to the pair, ~37 to the cascode); WL 31.5 um2 for offset
XMP2  xb   vbp1 VDD  VDD sg13_lv_pmos w=90u l=0.35u ng=18  $ fold source B: matched to XMP1
XMP3  OUT  vbp2 xa   VDD sg13_lv_pmos w=20u l=0.28u ng=4   $ PMOS cascode A, ~37 uA: wide for a low Vdsat (0.38 V headroom at 1.08 V), short L keeps the fold pole high
XMP4  cb   vbp2 xb   VDD sg13_lv_pmos w=20u l=0.28u ng=4   $ PMOS cascode B: matched to XMP3
XMN3  OUT  vbn  na   VSS sg13_lv_nmos w=8u l=0.28u ng=2    $ NMOS cascode A, ~37 uA: Vdsat ~0.14 V so OUT swings linearly down to ~0.36 V at 1.08 V
XMN4  cb   vbn  nb   VSS sg13_lv_nmos w=8u l=0.28u ng=2    $ NMOS cascode B: matched to XMN3
XMN5  na   cb   VSS  VSS sg13_lv_nmos w=6u l=0.5u ng=2     $ mirror output, ~37 uA: W/L 12 raises Vgs for the low-voltage cascode; WL 3 um2, pole ~1.3 GHz
XMN6  nb   cb   VSS  VSS sg13_lv_nmos w=6u l=0.5u ng=2     $ mirror input (diode through XMN4): matched to XMN5

.ends kabrel_shaper
