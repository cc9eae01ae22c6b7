* kabrel_disc -- continuous-time discriminator with built-in hysteresis, IHP SG13G2, 1.2 V
*
* Preamp: NMOS input pair XM1/XM2 (near weak inversion, sized by Pelgrom against its gate load on
* sh_out) on a 60 uA tail, cascoded by XMC1/XMC2. Each side's PMOS load is a diode (XMD) against a
* cross-coupled device (XMX). With alpha = W_XMX/W_XMD = 1.32 > 1 the load has positive feedback:
* the preamp holds its state and flips when the pair current ratio reaches ~alpha, so the trip
* points sit near +/- n*U_T*ln(alpha): about +/-10 mV at tt.
* The cascodes keep the pair drains still while A and B swing ~0.6 V at each flip: without them
* that swing kicked sh_out (INN) through XM2's gate-drain capacitance and doubled the channel's
* recovery time. VC rides on the tail (XMV diode, XCV) so the pair keeps ~0.15-0.25 V of Vds
* over corners and common mode.
* Output stage: A and B are mirrored (XM8 from A; XM7 -> XM9/XM10 from B) into the
* rail-to-rail node O1, then two CMOS inverters drive OUT (10 fF).
* OUT is high while INP > INN (less half the hysteresis when rising, plus when falling).
* IB: 10 uA from kabrel_bias, terminated in the NMOS diode XMB; tail = 6 x IB.
* Static current at tt: 71 uA (OUT low) / 56 uA (OUT high) from VDD, plus the 10 uA IB: 81 / 66 uA.
* Delay (10 fF load, tt): 3.1 ns at 20 mV overdrive (10 mV past the trip), 1.2 ns at 100 mV.
* INN load (tt, 100-300 MHz): 25-30 fF; offset sigma 3.2 mV (ss_cold, 24 seeds).
*
* Ports (fixed order): INP INN OUT IB VDD VSS
.subckt kabrel_disc INP INN OUT IB VDD VSS
* ---- bias ----
XMB  IB   IB   VSS  VSS sg13_lv_nmos w=4u l=1u ng=2      ; IB diode, 10 uA: VGS ~0.36 V at tt; L=1u for mirror accuracy
XMT  TAIL IB   VSS  VSS sg13_lv_nmos w=24u l=1u ng=12    ; tail = 6 x XMB = 60 uA: current buys speed at the trip; W/L=24 keeps VDSsat < 0.13 V (tail 0.17 V at ss_cold)
XRV  VDD  VC   VSS rhigh w=0.5u l=37u                    ; ~100 kOhm: ~2 uA into the VC diode (1.1 uA at ss_cold to ~2.6 uA at ff_hot)
XMV  VC   VC   TAIL VSS sg13_lv_nmos w=0.3u l=6u ng=1    ; VC = TAIL + Vgs(2 uA, W/L 0.05): pair Vds = Vgs(XMV) - Vgs(XMC) ~0.2 V, follows corner and common mode
XCV  VC   TAIL cap_cmim w=4u l=4u                        ; ~25 fF: holds VC on TAIL while A/B swing through the cascodes' Cgd (else VC kicks DA/DB and INN)
* ---- preamp: input pair (separate matched instances) and cascodes ----
XM1  DA   INP  TAIL VSS sg13_lv_nmos w=12u l=0.5u ng=4   ; WL=6 um2: sigma(dVt) = 3.9 mV*um*sqrt(2/6) = 2.25 mV; area traded against the INN load (25-30 fF); W/L=24 near weak inversion
XM2  DB   INN  TAIL VSS sg13_lv_nmos w=12u l=0.5u ng=4   ; matched to XM1 (separate instance, own mismatch draw); its gate is the whole load on sh_out
XMC1 A    VC   DA   VSS sg13_lv_nmos w=8u l=0.2u ng=2    ; cascode: holds DA still while A swings (no Miller, no kickback onto INP = VTH)
XMC2 B    VC   DB   VSS sg13_lv_nmos w=8u l=0.2u ng=2    ; cascode: holds DB still while B swings ~0.6 V at each flip (kickback onto INN = sh_out)
* ---- preamp load: diodes against cross-coupled pair (hysteresis) ----
XMD1 A    A    VDD  VDD sg13_lv_pmos w=3u l=0.2u ng=1    ; diode load; L=0.2u, not minimum: the 2 nm dL mismatch of 0.13u loads gave 2 mV of offset (0.26u: slower, 4 ns delay)
XMD2 B    B    VDD  VDD sg13_lv_pmos w=3u l=0.2u ng=1    ; matched to XMD1
XMX1 A    B    VDD  VDD sg13_lv_pmos w=3.95u l=0.2u ng=1 ; alpha = 3.95/3 = 1.32 sets the hysteresis (19.7 mV at tt, 17.1-22.1 mV over corners)
XMX2 B    A    VDD  VDD sg13_lv_pmos w=3.95u l=0.2u ng=1 ; matched to XMX1
* ---- output stage: A/B mirrored into single-ended O1 ----
XM7  C    B    VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; copy of the B-side current: pulls O1 low (via XM9/XM10) while INN > INP
XM9  C    C    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS diode for the B copy; small so node C is fast
XM10 O1   C    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XM9
XM8  O1   A    VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; copy of the A-side current: pulls O1 high while INP > INN
* ---- two inverters to OUT ----
XI1N O2   O1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size first inverter: light load on O1
XI1P O2   O1   VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; P/N = 2 centres the trip near VDD/2
XI2N OUT  O2   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; drives 10 fF (counter input + wire): ~60 ps edges
XI2P OUT  O2   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; P/N = 2
* ---- estimated wire loads ----
Cw_tail TAIL VSS 2f   ; pair common source to tail, VC diode and XCV (~20 um)
Cw_da   DA   VSS 1f   ; pair drain to cascode source, abutted
Cw_db   DB   VSS 1f   ; pair drain to cascode source, abutted
Cw_vc   VC   VSS 1f   ; cascode gate line (~10 um)
Cw_a    A    VSS 2f   ; A: cascode drain, two loads, XM8 and XMX2 gates (~25 um)
Cw_b    B    VSS 2f   ; B: symmetric to A
Cw_c    C    VSS 1f   ; output-stage mirror node, local
Cw_o1   O1   VSS 1f   ; O1 to first inverter, local
Cw_o2   O2   VSS 1f   ; between inverters, local
Cw_ib   IB   VSS 1f   ; IB pin to the diode and the tail gate (the long route is the channel's)
.ends kabrel_disc
