* kabrel_disc -- continuous-time discriminator with built-in hysteresis, IHP SG13G2, 1.2 V
*
* Preamp: NMOS input pair XM1/XM2 (near weak inversion, sized by Pelgrom) on a
* 60 uA tail. Each side's PMOS load is a diode (XMD) against a cross-coupled device
* (XMX). With alpha = W_XMX/W_XMD = 1.6 > 1 the load has positive feedback: the preamp
* holds its state and flips when the pair current ratio reaches ~alpha, so the trip
* points sit near +/- n*U_T*ln(alpha), less the pair's DIBL (the off-side drain sits
* near VDD): about +/-10 mV at tt.
* Output stage: A and B are mirrored (XM8 from A; XM7 -> XM9/XM10 from B) into the
* rail-to-rail node O1, then two CMOS inverters drive OUT (10 fF).
* OUT is high while INP > INN (less half the hysteresis when rising, plus when falling).
* IB: 10 uA from kabrel_bias, terminated in the NMOS diode XMB; tail = 6 x IB.
* Static current at tt: 67 uA (OUT low) / 57 uA (OUT high) from VDD, plus the 10 uA IB: 77 / 67 uA.
* Delay (10 fF load, tt): 2.7 ns at 20 mV overdrive (10 mV past the trip), 1.06 ns at 100 mV overdrive.
*
* Ports (fixed order): INP INN OUT IB VDD VSS
.subckt kabrel_disc INP INN OUT IB VDD VSS
* ---- bias ----
XMB  IB   IB   VSS  VSS sg13_lv_nmos w=4u l=1u ng=2     ; IB diode, 10 uA: VGS ~0.36 V at tt; L=1u for mirror accuracy
XMT  TAIL IB   VSS  VSS sg13_lv_nmos w=24u l=1u ng=12   ; tail = 6 x XMB = 60 uA: current buys speed at the trip; W/L=24 keeps VDSsat < 0.1 V (INP = 0.61 V at 1.08 V)
* ---- preamp: input pair (separate matched instances) ----
XM1  A    INP  TAIL VSS sg13_lv_nmos w=16u l=0.6u ng=4  ; WL=9.6 um2: sigma(dVt) = 3.9 mV*um*sqrt(2/9.6) = 1.8 mV; W/L=27 at 30 uA: near weak inversion, high gm/I
XM2  B    INN  TAIL VSS sg13_lv_nmos w=16u l=0.6u ng=4  ; matched to XM1 (separate instance, own mismatch draw)
* ---- preamp load: diodes against cross-coupled pair (hysteresis) ----
XMD1 A    A    VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1  ; diode load; minimum L keeps node A light (speed); W/L=23 keeps VSG ~0.6 V at 60 uA
XMD2 B    B    VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1  ; matched to XMD1
XMX1 A    B    VDD  VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 ; alpha = 4.8/3 = 1.6 sets the hysteresis (~19 mV at tt; 1.5 -> 13 mV, 1.7 -> 26 mV)
XMX2 B    A    VDD  VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 ; matched to XMX1
* ---- output stage: A/B mirrored into single-ended O1 ----
XM7  C    B    VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; 1/3 copy of the B-side current: pulls O1 low (via XM9/XM10) while INN > INP
XM9  C    C    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS diode for the B copy; small so node C is fast
XM10 O1   C    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched to XM9
XM8  O1   A    VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; 1/3 copy of the A-side current: pulls O1 high while INP > INN
* ---- two inverters to OUT ----
XI1N O2   O1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum-size first inverter: light load on O1
XI1P O2   O1   VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1   ; P/N = 2 centres the trip near VDD/2
XI2N OUT  O2   VSS  VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; drives 10 fF (counter input + wire): ~60 ps edges
XI2P OUT  O2   VDD  VDD sg13_lv_pmos w=2u l=0.13u ng=1   ; P/N = 2
* ---- estimated wire loads ----
Cw_tail TAIL VSS 2f   ; pair common source to tail (~20 um)
Cw_a    A    VSS 2f   ; A: pair drain, two loads, XM8 and XMX2 gates (~25 um)
Cw_b    B    VSS 2f   ; B: symmetric to A
Cw_c    C    VSS 1f   ; output-stage mirror node, local
Cw_o1   O1   VSS 1f   ; O1 to first inverter, local
Cw_o2   O2   VSS 1f   ; between inverters, local
Cw_ib   IB   VSS 1f   ; IB pin to the diode and the tail gate (the long route is the channel's)
.ends kabrel_disc
