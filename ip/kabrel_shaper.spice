.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS

* FEEDBACK NETWORK
* C1: 43 separate units, one mismatch draw each; bottom plate on IN
XC1_01 inm IN cap_cmim w=1.8u l=1.8u                       $ 5.15 fF unit, C1/C2 = 43 by count
XC1_02 inm IN cap_cmim w=1.8u l=1.8u
XC1_03 inm IN cap_cmim w=1.8u l=1.8u
XC1_04 inm IN cap_cmim w=1.8u l=1.8u
XC1_05 inm IN cap_cmim w=1.8u l=1.8u
XC1_06 inm IN cap_cmim w=1.8u l=1.8u
XC1_07 inm IN cap_cmim w=1.8u l=1.8u
XC1_08 inm IN cap_cmim w=1.8u l=1.8u
XC1_09 inm IN cap_cmim w=1.8u l=1.8u
XC1_10 inm IN cap_cmim w=1.8u l=1.8u
XC1_11 inm IN cap_cmim w=1.8u l=1.8u
XC1_12 inm IN cap_cmim w=1.8u l=1.8u
XC1_13 inm IN cap_cmim w=1.8u l=1.8u
XC1_14 inm IN cap_cmim w=1.8u l=1.8u
XC1_15 inm IN cap_cmim w=1.8u l=1.8u
XC1_16 inm IN cap_cmim w=1.8u l=1.8u
XC1_17 inm IN cap_cmim w=1.8u l=1.8u
XC1_18 inm IN cap_cmim w=1.8u l=1.8u
XC1_19 inm IN cap_cmim w=1.8u l=1.8u
XC1_20 inm IN cap_cmim w=1.8u l=1.8u
XC1_21 inm IN cap_cmim w=1.8u l=1.8u
XC1_22 inm IN cap_cmim w=1.8u l=1.8u
XC1_23 inm IN cap_cmim w=1.8u l=1.8u
XC1_24 inm IN cap_cmim w=1.8u l=1.8u
XC1_25 inm IN cap_cmim w=1.8u l=1.8u
XC1_26 inm IN cap_cmim w=1.8u l=1.8u
XC1_27 inm IN cap_cmim w=1.8u l=1.8u
XC1_28 inm IN cap_cmim w=1.8u l=1.8u
XC1_29 inm IN cap_cmim w=1.8u l=1.8u
XC1_30 inm IN cap_cmim w=1.8u l=1.8u
XC1_31 inm IN cap_cmim w=1.8u l=1.8u
XC1_32 inm IN cap_cmim w=1.8u l=1.8u
XC1_33 inm IN cap_cmim w=1.8u l=1.8u
XC1_34 inm IN cap_cmim w=1.8u l=1.8u
XC1_35 inm IN cap_cmim w=1.8u l=1.8u
XC1_36 inm IN cap_cmim w=1.8u l=1.8u
XC1_37 inm IN cap_cmim w=1.8u l=1.8u
XC1_38 inm IN cap_cmim w=1.8u l=1.8u
XC1_39 inm IN cap_cmim w=1.8u l=1.8u
XC1_40 inm IN cap_cmim w=1.8u l=1.8u
XC1_41 inm IN cap_cmim w=1.8u l=1.8u
XC1_42 inm IN cap_cmim w=1.8u l=1.8u
XC1_43 inm IN cap_cmim w=1.8u l=1.8u
XC2    inm FB cap_cmim w=1.8u l=1.8u                       $ C2: one unit, bottom plate on FB
XR2    inm FB VSS rhigh w=0.5u l=48u                       $ 156 kOhm at tt: tauHP 0.80 ns

* OUTPUT DAMPING
XRD1   OUT nd1 VSS rppd w=0.5u l=20.5u                     $ Rd: 42.2 kOhm at tt in four segments
XRD2   nd1 nd2 VSS rppd w=0.5u l=20.5u                     $ rppd: loss holds at ss, where rhigh rose 1.33x
XRD3   nd2 nd3 VSS rppd w=0.5u l=20.5u                     $ segments: 1/8 of the body's capacitance on OUT
XRD4   nd3 nd  VSS rppd w=0.5u l=20.5u
XCD    nd VSS cap_cmim w=28u l=28u                         $ 1.18 pF: no current at rest

* BIAS FROM IB
XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=2.35u l=0.5u ng=1  $ IB diode, 0.59 unit: mirrors at 1.70 x IB, gm at ss
XMR1  vbp1 IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ 1 unit into the PMOS reference diode
XMR2  vbp2 IB   VSS  VSS sg13_lv_nmos w=4u l=0.5u ng=1     $ 1 unit into the PMOS cascode bias diode
XMPB  vbp1 vbp1 VDD  VDD sg13_lv_pmos w=10u l=0.35u ng=2   $ PMOS reference diode, unit PMOS
XMPCB vbp2 vbp2 ptr  VDD sg13_lv_pmos w=8u l=0.28u ng=2    $ replica of XMP3 at 20 uA
XMPCT ptr  vbp2 VDD  VDD sg13_lv_pmos w=2u l=0.35u ng=1    $ triode replica of the fold source (~1/4 W/L)
XMPR3 vbn  vbp1 VDD  VDD sg13_lv_pmos w=10u l=0.35u ng=2   $ 1 unit into the NMOS cascode bias diode
XMNCB vbn  vbn  ntr  VSS sg13_lv_nmos w=3.2u l=0.28u ng=1  $ replica of XMN3 at 22 uA
XMNCT ntr  vbn  VSS  VSS sg13_lv_nmos w=0.4u l=0.5u ng=1   $ triode replica of the mirror (1/4 W/L)

* OTA CORE
XMT   ta   IB   VSS  VSS sg13_lv_nmos w=64u l=0.5u ng=16   $ tail: 16 units, 294 uA at tt
XM1   xa   inm  ta   VSS sg13_lv_nmos w=48u l=0.28u ng=8   $ input (-): W/L 171, weak inversion
XM2   xb   VREF ta   VSS sg13_lv_nmos w=48u l=0.28u ng=8   $ input (+), matched to XM1
XMP1  xa   vbp1 VDD  VDD sg13_lv_pmos w=90u l=0.35u ng=18  $ fold source A: 9 units, ~183 uA
XMP2  xb   vbp1 VDD  VDD sg13_lv_pmos w=90u l=0.35u ng=18  $ fold source B, matched to XMP1
XMP3  OUT  vbp2 xa   VDD sg13_lv_pmos w=20u l=0.28u ng=4   $ PMOS cascode A, ~37 uA: wide, short
XMP4  cb   vbp2 xb   VDD sg13_lv_pmos w=20u l=0.28u ng=4   $ PMOS cascode B, matched to XMP3
XMN3  OUT  vbn  na   VSS sg13_lv_nmos w=8u l=0.28u ng=2    $ NMOS cascode A: Vdsat ~0.14 V for swing
XMN4  cb   vbn  nb   VSS sg13_lv_nmos w=8u l=0.28u ng=2    $ NMOS cascode B, matched to XMN3
XMN5  na   cb   VSS  VSS sg13_lv_nmos w=6u l=0.5u ng=2     $ mirror output, ~37 uA: W/L 12
XMN6  nb   cb   VSS  VSS sg13_lv_nmos w=6u l=0.5u ng=2     $ mirror input, matched to XMN5

.ends kabrel_shaper
