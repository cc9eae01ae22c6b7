.subckt kabrel_csa IN OUT LOOP FB RANGE IB VDD VSS

* GAIN STAGE
XM1   x    IN   VDD  VDD sg13_lv_pmos w=30u l=0.13u ng=6   $ input, ~101 uA: near the ENC optimum
XM2a  x    vbn  VSS  VSS sg13_lv_nmos w=6u l=1u ng=4       $ fold sink 1/3: 4 IB units
XM2b  x    vbn  VSS  VSS sg13_lv_nmos w=6u l=1u ng=4       $ fold sink 2/3
XM2c  x    vbn  VSS  VSS sg13_lv_nmos w=6u l=1u ng=4       $ fold sink 3/3: 112 uA in all
XM3   LOOP vc3  x    VSS sg13_lv_nmos w=4u l=0.3u ng=1     $ cascode, 10 uA: short L for the X pole
XM4   LOOP vbpf VDD  VDD sg13_lv_pmos w=12u l=1.5u ng=2    $ load, 10 uA = 1 x MPB
XMF   VDD  LOOP OUT  VSS sg13_lv_nmos w=25u l=0.5u ng=5    $ follower, 25 uA: OUT creep vs ff_hot ratio
XMFS  OUT  vbf  VSS  VSS sg13_lv_nmos w=100u l=1u ng=10    $ follower sink: 5 x MBW, Vds,sat ~0.1 V

* FEEDBACK: C_F AND RANGE SWITCH
* In range A, fs and fc are held at vr (IN's DC level), so the off switches leak nothing from LOOP.
* XCC sits on FB: on fs it shunted the spare units' feedback (range ratio 0.32).
XCF1  IN   FB   cap_cmim w=1.65u l=1.65u                   $ C_F, range A: 4.35 fF + ~0.4 fF drawn strays
XCF2  IN   fs   cap_cmim w=1.65u l=1.65u                   $ range B only: 4:1 by count
XCF3  IN   fs   cap_cmim w=1.65u l=1.65u                   $ range B only
XCF4  IN   fs   cap_cmim w=1.65u l=1.65u                   $ range B only
XSWN  fs   RANGE FB  VSS sg13_lv_nmos w=3u l=0.13u ng=1    $ range switch N: ~2.5 fF on LOOP
XSWP  fs   rb   FB   VDD sg13_lv_pmos w=6u l=0.13u ng=1    $ range switch P: ~4.5 fF on LOOP
XCC   fc   VSS  cap_cmim w=12u l=12u                       $ range-B compensation, ~217 fF
XSCN  fc   RANGE FB  VSS sg13_lv_nmos w=4u l=0.13u ng=1    $ XCC switch N: Ron sets the lead zero
XSCP  fc   rb   FB   VDD sg13_lv_pmos w=8u l=0.13u ng=1    $ XCC switch P: ~9 fF on LOOP with XSCN
XCHL  fc   rb   vr   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ fc holder, range A
XHLD  fs   rb   nh   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ fs holder switch, range A
XHLR  nh   vgf  vr   vr  sg13_lv_pmos w=0.2u l=2u ng=1     $ fs holder: R_F copy, 30-800 MOhm
XINP  rb   RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ RANGE inverter, minimum size
XINN  rb   RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* FEEDBACK: R_F AND ITS REPLICA BIAS
XRF   rm   vgc  FB   vr  sg13_lv_pmos w=0.2u l=2u ng=1     $ R_F: weak inversion, well on vr
XRFD  IN   vgf  rm   vr  sg13_lv_pmos w=0.6u l=0.3u ng=1   $ R_F drain half: 20 x W/L, screens IN
XRFR  vgf  vgf  vr   vr  sg13_lv_pmos w=34u l=2u ng=4      $ R_F replica, ~60 nA: tau_F vs pile-up
XRFS  vgf  vbw  VSS  VSS sg13_lv_nmos w=0.8u l=4u ng=1     $ replica sink, ~50 nA
XM1R  vr   vr   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1    $ IN replica at 1/3 of M1's density
XM1RS vr   vbw  VSS  VSS sg13_lv_nmos w=10u l=1u ng=1      $ IN replica sink, MBW/2

* R_F GATE COUPLING
* XCG makes R_F's gate follow FB, so the discharge follows the pile-up level far less.
* XRG and XRG2 return the gate to vgf over ~95 ns (ff_cold) to ~0.7 us (ss_hot).
XCG   FB   vgc  cap_cmim w=7u l=7u                         $ ~75 fF against ~15 fF on vgc: k ~0.83
XRG   vgc  ng   vgf  VSS sg13_lv_nmos w=0.15u l=2u ng=1    $ return, vgc above vgf
XRG2  vgf  ng0  vgc  VSS sg13_lv_nmos w=0.15u l=2u ng=1    $ return, vgc below vgf
XRGF  VSS  vgc  ng   ng  sg13_lv_pmos w=1u l=1u ng=1       $ follower vgc to ng, wide for a low Vsg
XRGF2 VSS  vgf  ng0  ng0 sg13_lv_pmos w=1u l=1u ng=1       $ follower vgf to ng0
XRGM  ng   vpb  VDD  VDD sg13_lv_pmos w=0.4u l=2u ng=1     $ follower current, 1/50 of XPBD
XRGM2 ng0  vpb  VDD  VDD sg13_lv_pmos w=0.4u l=2u ng=1     $ follower current, 1/50 of XPBD
XPBD  vpb  vpb  VDD  VDD sg13_lv_pmos w=20u l=2u ng=2      $ follower bias diode, 70-100 nA
XPBS  vpb  vbw  VSS  VSS sg13_lv_nmos w=0.8u l=4u ng=1     $ its sink, as XRFS

* BIAS FROM IB
XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=1.5u l=1u ng=1     $ IB diode, 10 uA unit
XMB1  vbp  IB   VSS  VSS sg13_lv_nmos w=1.5u l=1u ng=1     $ 10 uA into the PMOS diode
XMPB  vbp  vbp  VDD  VDD sg13_lv_pmos w=12u l=1.5u ng=2    $ PMOS diode at M4's density
XMPC  vc3  vbpf VDD  VDD sg13_lv_pmos w=24u l=1.5u ng=4    $ booster load, 20 uA: less booster noise
XMGB  vc3  x    VSS  VSS sg13_lv_nmos w=18u l=0.5u ng=3    $ gain booster, 20 uA: holds X at its Vgs
XMPW  vbw  vbp  VDD  VDD sg13_lv_pmos w=6u l=1.5u ng=1     $ 5 uA into the weak-inversion diode
XMBW  vbw  vbw  VSS  VSS sg13_lv_nmos w=20u l=1u ng=2      $ weak-inversion diode, 5 uA: low Vdsat

* BIAS NOISE FILTERS
XRFN  IB   vbn  VSS rhigh w=0.5u l=135u                    $ ~400 kOhm: pole ~2 MHz with XCFN
XCFN  vbn  VSS  cap_cmim w=12u l=12u                       $ ~210 fF, also holds the M2 gates
XRFW  vbw  vbf  VSS rhigh w=0.5u l=135u                    $ ~400 kOhm: keeps the sink's kick off vbw
XCFW  vbf  VSS  cap_cmim w=25u l=25u                       $ ~0.9 pF: kick ~2% of the step
XRFP  vbp  vbpf VSS rhigh w=0.5u l=135u                    $ ~400 kOhm; a triode MOS here halved A0
XCFP  VDD  vbpf cap_cmim w=12u l=12u                       $ ~210 fF to VDD
.ends kabrel_csa
