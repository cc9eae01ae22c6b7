.subckt kabrel_csa IN OUT LOOP FB RANGE IB VDD VSS

* GAIN STAGE
XM1   x    IN   VDD  VDD sg13_lv_pmos w=30u l=0.13u ng=6   $ input: gm ~1.57 mS at 101 uA (gm/Id ~15.5); min L, 30 um: gate + overlap ~33 fF, near the ENC and speed optimum next to the 50 fF detector (24 um: +2% speed, more noise)
XM2a  x    vbn  VSS  VSS sg13_lv_nmos w=6u l=1u ng=4      $ fold sink 1/3: 4 fingers of the 1.5u/1u IB diode (~37 uA); strong inversion (Vov ~0.2) keeps gm2 well below gm1 for noise
XM2b  x    vbn  VSS  VSS sg13_lv_nmos w=6u l=1u ng=4      $ fold sink 2/3: 40 uA, same finger as MB0 for an exact copy
XM2c  x    vbn  VSS  VSS sg13_lv_nmos w=6u l=1u ng=4      $ fold sink 3/3; total ~112 uA = M1 ~102 + M4 10
XM3   LOOP vc3  x    VSS sg13_lv_nmos w=4u l=0.3u ng=1     $ cascode: 10 uA; L=0.3u: ~4 fF less gate on X than 5u/0.5u, X pole up (+4 deg PM, +10% speed); W=4u keeps Vds,sat 0.12 V (64 mV margin at ss_cold)
XM4   LOOP vbpf VDD  VDD sg13_lv_pmos w=12u l=1.5u ng=2    $ load: 10 uA = 1 x MPB: half the drain cap on LOOP of a 20 uA load, ro ~2 MOhm (A0 x1.8), M1 gets the 10 uA; W/L=8 as MPB, Vsd,sat ~0.2 V
XMF   VDD  LOOP OUT  VSS sg13_lv_nmos w=25u l=0.5u ng=5    $ follower: 25 uA, output ~1.8 kOhm (tt): the shaper's C1 (~190 fF) draws current while its summing node settles, and at 10 uA that current times the ~5 kOhm output let OUT creep 15-20% for ~10 ns; 30 uA pushed the ff_hot range ratio to 0.2755; L=0.5u: ~0.12 V lower Vt than min L, OUT ~0.2 V at ss_cold
XMFS  OUT  vbf  VSS  VSS sg13_lv_nmos w=100u l=1u ng=10     $ follower sink: 25 uA = 5 x MBW at MBW's density (weak inversion, Vds,sat ~0.1 V); gate on its own filtered node vbf

* FEEDBACK: C_F AND RANGE SWITCH
XCF1  IN   FB   cap_cmim w=1.65u l=1.65u                    $ C_F unit 1 (range A): 4.35 fF; with its drawn plate fringe (~0.18 fF) and the FB-fs and IN-FB strays (~0.2 fF) ~4.75 fF, the 1.8u unit's schematic step (~26 mV in the channel at tt); top plate on IN
XCF2  IN   fs   cap_cmim w=1.65u l=1.65u                    $ C_F unit 2 (range B only), same unit (same fringe) for a 4:1 ratio by count
XCF3  IN   fs   cap_cmim w=1.65u l=1.65u                    $ C_F unit 3 (range B only)
XCF4  IN   fs   cap_cmim w=1.65u l=1.65u                    $ C_F unit 4 (range B only)
XSWN  fs   RANGE FB  VSS sg13_lv_nmos w=3u l=0.13u ng=1    $ range switch NMOS, on in range B; 3u (was 12u): its junction + overlap on FB/LOOP is ~2.5 fF; the range-B margin it used to buy now comes from XCC
XSWP  fs   rb   FB   VDD sg13_lv_pmos w=6u l=0.13u ng=1    $ range switch PMOS: carries the TG where FB sits high (ff corners, FB ~0.95 V); 6u, ~4.5 fF on LOOP
XCC   fc   VSS  cap_cmim w=12u l=12u                        $ range-B compensation, ~217 fF: slows the range-B loop and matches its ballistic deficit to range A, whose loop the drawn wiring slows; 11u left the ff_hot ratio at 0.277 with the 1.48x shaper, 12.5u put ss_hot at 0.229; on fs instead of FB it spoiled range B's feedback (ratio 0.32)
XSCN  fc   RANGE FB  VSS sg13_lv_nmos w=4u l=0.13u ng=1    $ XCC switch NMOS, on in range B; its on-resistance (a few kOhm) with XCC is the lead zero; 2u/4u left 42 deg at ss_cold
XSCP  fc   rb   FB   VDD sg13_lv_pmos w=8u l=0.13u ng=1    $ XCC switch PMOS (FB high at ff corners); 4u/8u pair puts ~9 fF on LOOP in range A
XCHL  fc   rb   vr   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ range A: holds fc at vr (IN's DC level) so the off XCC switch sees ~0 V and leaks nothing from LOOP
XHLD  fs   rb   nh   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ range A: connects fs to the high-R holder XHLR (off in range B); holding fs at vr keeps the off switch at ~0 V, no leakage from LOOP (holding at VSS halved A0)
XHLR  nh   vgf  vr   vr  sg13_lv_pmos w=0.2u l=2u ng=1     $ fs holder resistance: an R_F copy (30-800 MOhm, gate from the R_F replica): fs's RC corner falls far below the signal band, so its thermal noise no longer reaches IN through the 3 spare units (the bare 0.3u switch, tens of kOhm, was 8% of the noise)
XINP  rb   RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ RANGE inverter pull-up (static pin, minimum size)
XINN  rb   RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ RANGE inverter pull-down

* FEEDBACK: R_F AND ITS REPLICA BIAS
XRF   rm   vgc  FB   vr  sg13_lv_pmos w=0.2u l=2u ng=1     $ R_F: weak-inversion PMOS, FB is source on a hit; well on vr (quiet, = IN DC); gate vgc follows FB (R_F GATE COUPLING), rests at vgf
XRFD  IN   vgf  rm   vr  sg13_lv_pmos w=0.6u l=0.3u ng=1   $ R_F's drain half on the static vgf: 20x XRF's W/L, so XRF sets the current; screens IN from the moving gate (IN-FB stray 0.16 fF at ff_cold without it)
XRFR  vgf  vgf  vr   vr  sg13_lv_pmos w=34u l=2u ng=4       $ R_F replica: 170 x XRF's width at ~60 nA; set between tau_F >= 100 ns (ff_cold, 137) and the pile-up shift <= 150 mV (ss_hot, 146 on the denser counted frames)
XRFS  vgf  vbw  VSS  VSS sg13_lv_nmos w=0.8u l=4u ng=1      $ replica sink: ~50 nA (W/L 0.2 vs MBW 20 at 5 uA), deep weak inversion keeps vgf >= 0.15 V workable
XM1R  vr   vr   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=1     $ IN replica: ~3 uA, 1/3 of M1's density: the lower density offsets the DIBL of M1 (Vsd 0.75 V vs 0.5 V here) so vr sits near IN
XM1RS vr   vbw  VSS  VSS sg13_lv_nmos w=10u l=1u ng=1       $ IN replica sink: 2.5 uA = MBW/2

* R_F GATE COUPLING AND ITS SLOW RETURN
* XCG makes R_F's gate follow FB, so a pile-up step changes R_F's current by exp((1 - k/n)*dV/U_T)
* instead of exp(dV/U_T): the incremental discharge at 30% occupancy is 1.9x (ff_cold) to 3.4x (ss_hot) slower.
* The gate returns to vgf through XRG || XRG2, a MOS pseudo-resistor whose gates ride one
* follower Vsg above each end, so it conducts more as the ends part (no slew limit, no DC current).
XCG   FB   vgc  cap_cmim w=7u l=7u                          $ ~75 fF against ~15 fF on the drawn vgc (devices ~2.5, wiring ~12): k ~0.83; 9u/9u (k ~0.9) raised the ss_hot pile-up shift to 161 mV (row 150)
XRG   vgc  ng   vgf  VSS sg13_lv_nmos w=0.15u l=2u ng=1     $ return, vgc above vgf: gate ng = vgc + Vsg, so it conducts more as vgc rises; short and narrow to keep vgc's capacitance low
XRG2  vgf  ng0  vgc  VSS sg13_lv_nmos w=0.15u l=2u ng=1     $ return, vgc below vgf (mirror of XRG); together 8 MOhm (ss_hot) to 1.05 MOhm (ff_cold) at the 1/50 follower current: with ~90 fF on the drawn vgc the gate time constant is ~0.7 us to ~95 ns
XRGF  VSS  vgc  ng   ng  sg13_lv_pmos w=1u l=1u ng=1        $ follower vgc -> ng, well on its source (no body effect); wide for a low Vsg, which makes XRG weak without a long gate on vgc
XRGF2 VSS  vgf  ng0  ng0 sg13_lv_pmos w=1u l=1u ng=1        $ follower vgf -> ng0, same as XRGF
XRGM  ng   vpb  VDD  VDD sg13_lv_pmos w=0.4u l=2u ng=1      $ follower current ~1 nA (ss_cold) to ~4.6 nA (ff_hot), 1/50 of XPBD's: ng's ~11 fF of wiring must follow vgc up (at 1/100 the lag raised the ss_hot shift to 185 mV); from VDD because ng sits near vr at ss_cold
XRGM2 ng0  vpb  VDD  VDD sg13_lv_pmos w=0.4u l=2u ng=1      $ follower current, as XRGM
XPBD  vpb  vpb  VDD  VDD sg13_lv_pmos w=20u l=2u ng=2       $ VDD-side weak-inversion diode, 70-100 nA, bias of the follower sources; 20u rather than 5u: 4x less follower current, return 4x higher at ss_hot
XPBS  vpb  vbw  VSS  VSS sg13_lv_nmos w=0.8u l=4u ng=1      $ its sink: same device as XRFS

* BIAS FROM IB (10 uA IN)
XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=1.5u l=1u ng=1       $ IB diode: 10 uA unit, W/L=1.5 strong inversion, master of M2 (through the XRFN/XCFN filter)
XMB1  vbp  IB   VSS  VSS sg13_lv_nmos w=1.5u l=1u ng=1       $ 1 unit: 10 uA into the PMOS load diode
XMPB  vbp  vbp  VDD  VDD sg13_lv_pmos w=12u l=1.5u ng=2   $ PMOS diode, 10 uA at M4's density; M4 = 1 x this
XMPC  vc3  vbpf VDD  VDD sg13_lv_pmos w=24u l=1.5u ng=4   $ booster load: 20 uA = 2 x MPB: MGB's gm up ~1.6x, so its noise and this load's, referred to X, fall ~40% (at ff_hot, where the fold sink M2 sits near triode and X's conductance is high, the booster was 30% of the noise at 10 uA)
XMGB  vc3  x    VSS  VSS sg13_lv_nmos w=18u l=0.5u ng=3    $ cascode gain boost: CS amp X->vc3 at 20 uA holds X at its Vgs (0.30-0.34 V at ss_cold); 18u at 20 uA is 12u/10 uA's density less ~15 mV: M3 keeps 51 mV at ss_cold with 10 uA in (12u left 31 mV); L=0.3u would cost M3 its ss_cold margin
XMPW  vbw  vbp  VDD  VDD sg13_lv_pmos w=6u l=1.5u ng=1    $ 5 uA into the weak-inversion diode
XMBW  vbw  vbw  VSS  VSS sg13_lv_nmos w=20u l=1u ng=2       $ weak-inversion NMOS diode, 5 uA: low-Vdsat master for the follower and replica sinks

* BIAS NOISE FILTERS
* The IB diode's noise would reach X multiplied by the 12:1 mirror (it was the largest
* ENC term); each mirror gate is fed through an rhigh resistor and a cmim to its rail.
XRFN  IB   vbn  VSS rhigh w=0.5u l=135u                    $ filter R ~400 kOhm (rhigh, ~1.36 kOhm/sq, no DC current): with XCFN pole ~2 MHz, far below the ~100 MHz signal band
XCFN  vbn  VSS  cap_cmim w=12u l=12u                        $ filter C ~210 fF: also holds the M2 gates against X's kick-back through Cgd
XRFW  vbw  vbf  VSS rhigh w=0.5u l=135u                    $ follower-sink gate filter R ~400 kOhm: isolates vbw (R_F and IN replicas) from the sink's Cgd kick; on the shared vbw the kick decayed over ~5 ns and made OUT creep
XCFW  vbf  VSS  cap_cmim w=25u l=25u                        $ filter C ~0.9 pF: holds the sink gate, so the Cgd kick of a hit is ~2% of the step and decays only over ~0.5 us (a plain gain loss, no creep); 0 pF lost 9% of the step
XRFP  vbp  vbpf VSS rhigh w=0.5u l=135u                    $ filter R ~400 kOhm for the M4 / booster-load gate (a triode MOS here turned off at ss_cold and let LOOP pull M4's gate: A0 halved)
XCFP  VDD  vbpf cap_cmim w=12u l=12u                        $ filter C ~210 fF to VDD: decouples M4's gate at the loop crossover as well
.ends kabrel_csa
