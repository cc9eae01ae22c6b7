# kabrel_csa — charge-sensitive amplifier

First stage of the kabrel readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It integrates the charge that a pixel hit pulls out of IN on a switchable feedback
capacitor C_F. The channel collects electrons, so a hit makes LOOP, FB and OUT rise by
Q/C_F (about 34 mV for 1000 e- in range A, C_F being one 4.35 fF unit and its ~0.4 fF of drawn strays). A long PMOS R_F discharges C_F. Its gate
follows FB through a capacitor and returns slowly to its bias, so that the discharge current
follows the recent hit history much less than a plain weak-inversion R_F would.

Netlist: `ip/kabrel_csa.spice` (hand-written SPICE, kit devices only).

## Ports

```
.subckt kabrel_csa IN OUT LOOP FB RANGE IB VDD VSS
```

| pin | dir | function |
|---|---|---|
| IN | in | detector node (50 fF pixel + hit current); DC level VDD − Vsg(M1) |
| OUT | out | source-follower output (25 µA) to the shaper input capacitor C1 (43 cmim units, 221 fF, about 245 fF with its bottom plate; 34 units and ~175 fF, + ~18 fF wiring, in the earlier shaper; CSA block benches use 100 fF) |
| LOOP | out | gain node that drives the feedback; the channel ties LOOP to FB |
| FB | in | return of C_F and R_F |
| RANGE | in | static logic: 0 = range A (C_F = 1 unit, 4.35 fF, ~4.75 fF with its drawn strays), 1 = range B (4 units); 0/VDD levels; the inverter is inside the block |
| IB | in | 10 µA bias current sourced by kabrel_bias; ends in an NMOS diode here |
| VDD, VSS | | supply |

## Topology

```
            VDD            VDD                VDD
             |              |                  |
  IN --> gate M1 (PMOS)  M4 (PMOS load,     MF (NMOS follower, 25 uA) --> OUT
             |              |  10 uA, filtered  |                    |
             X -------- M3 (NMOS cascode) --- LOOP ---> FB (channel)  MFS (sink, gate filtered: vbf)
             |   \         | gate vc3            |
            M2   MGB ---> vc3 (gain boost,       +-- C_F unit 1 --+-- IN
      (sink 112 uA,        20 uA: X ~0.3 V)      +-- TG 3u/6u --fs-- 3 units --+-- IN
       filtered mirror)                          +-- TG 4u/8u --fc-- XCC ~217 fF -- VSS  (range B only)
                                                 +-- R_F (XRF + XRFD, PMOS, source FB, drain IN)
                                                 +-- XCG ~75 fF -- vgc (R_F's gate) -- pseudo-resistor -- vgf
```

* Folded cascode with PMOS input: M1 (30 µm / 0.13 µm, ~101 µA) works into the fold
  node X; M2 sinks 3 × ~37 µA; M3 carries the 10 µA that M4 supplies; LOOP is the only
  high-impedance node. MGB regulates M3 (gain boost) at 20 µA: X is held at MGB's Vgs
  (0.32 V at ss_cold, 0.24 V at ff_hot in the channel).
* Speed budget of the range-A loop: f_u ≈ β·gm1 / (2π·C_LOOP), β = C_F / C_IN. IN carries
  about 100 fF (50 fF detector, ~33 fF M1 gate and overlap, ~5 fF of the spare units
  through their floating node, C_F, wiring), LOOP about 40 fF (the 25 µm follower gate is
  bootstrapped). Each fF on LOOP costs about 2 % of f_u, each fF on IN about 1 %. Hence the
  10 µA load M4, the small range switch, M3 at 4 µm / 0.3 µm, and the range-B
  compensation capacitor switched on only in range B.
* Output follower: MF drives the shaper's input capacitor C1 (221 fF; ~175 fF in the earlier shaper) into the shaper's
  summing node, which is not a perfect virtual ground: after a hit it rises by ~8 mV and
  relaxes over ~5 ns. C1 then draws a current from OUT, and OUT drops by that current times
  the follower's output resistance. At 10 µA (6.3 µA at ss_cold from the bias block, ~5 kΩ)
  this made OUT creep up by 15–20 % of its step for ~10 ns after LOOP had settled; the
  shaper's recovery followed that creep. The follower now runs at 25 µA (output resistance
  ~2.5× lower); at 30 µA range B gained more speed than range A and the ff_hot range ratio
  reached 0.2755. The second cause was the sink's gate: its Cgd coupled the OUT step onto the
  shared weak-inversion bias vbw (~10 kΩ, ~0.7 pF), which relaxed over ~5 ns and moved the
  sink current with it. The sink gate now sits on its own node vbf behind a 400 kΩ rhigh
  with 0.9 pF: the kick is ~2 % of the step and decays over ~0.5 µs (a plain, constant gain
  loss), and vbw (which also biases the R_F and IN replicas) no longer moves.
* Why PMOS input: IN sits at VDD − Vsg(M1) (0.52 V at ss_cold, 0.97 V at ff_hot). LOOP
  rests at IN's level, so the NMOS follower still leaves OUT ≥ 0.16 V at ss_cold. With an
  NMOS input, IN and LOOP would sit near 0.45 V, and no follower of either type fits at
  1.08 V. PMOS flicker noise is also lower.
* Why folded: only M4 has to fit above LOOP, inside Vsg(M1) minus the hit and pile-up
  shift. A telescopic PMOS pair does not fit at ff_hot, where Vsg(M1) is 0.35 V.
* LOOP is the gain node: the follower output sits one Vgs below IN and cannot feed back.
* Range switch: a transmission gate (3 µm N / 6 µm P) joins the three spare units' node
  fs to FB in range B. In range A, fs is held at vr (IN's DC level) through XHLD (0.3 µm
  NMOS, off in range B) in series with XHLR, a copy of R_F (30–800 MΩ). The off switch sees
  about 0 V and passes no leakage from LOOP, and fs floats at signal frequencies, so the
  spare units add only ~5 fF to IN. With XHLD alone (tens of kΩ) fs's RC corner sat inside
  the signal band and its thermal noise reached IN through the three units (8 % of the
  channel noise).
* Range-B compensation: range B has a 4× larger feedback factor, so its loop would cross
  at ~480 MHz with 45° margin once the switch is small. A second small TG (4 µm / 8 µm)
  puts XCC (~217 fF cmim, 12 µm, node fc) on FB in range B only. The TG's on-resistance and
  XCC form a lead-lag load, which slows range B until its ballistic deficit matches range A's.
  In range A, fc is held at vr like fs. XCC must not sit on fs: there it shunts the spare
  units' feedback through the switch resistance and raised the channel ratio to 0.32.
  XCC grew in steps as range A slowed, and the ss_cold range-B recovery (row 10) bounds it:

  | XCC | figures |
  |---|---|
  | 100 fF | the R_F gate network's ~2.2 fF on FB slowed range A: ff_hot ratio 0.269 |
  | 125 fF | the drawn wiring slowed range A further and the smaller C_F unit lowered its feedback factor: extracted ff_hot ratio ~0.28 |
  | 11 µm, ~183 fF | range B crossed at 137–190 MHz with 76–88° margin (channel loops bench, drawn CSA) and the channel's range ratio was 0.244–0.270; with the 1.48× shaper the ff_hot ratio rose to 0.277; ss_cold range-B recovery 9.7 ns |
  | 12 µm, ~217 fF | present size: range ratio 0.233–0.268 in the signoff run of 2026-12-23 07:09 UTC (README results) |
  | 12.5 µm | ss_hot ratio 0.229 |
  | 13 µm | ss_cold range-B recovery 10.6 ns |

* R_F: XRF, PMOS 0.2 µm / 2 µm in weak inversion, in series with XRFD (0.6 µm / 0.3 µm,
  20 times XRF's W/L, gate on the static vgf) on the IN side. FB is XRF's source when it
  discharges a hit; the wells sit on vr, so no junction is drawn between IN and FB. The gate
  bias vgf comes from a 170× wider replica (XRFR, ~40–150 nA). The replica's source is vr, the
  output of an IN replica (XM1R, a diode at 1/3 of M1's density, so that it offsets M1's DIBL).
  At DC the gate sits at vgf, and R_F carries the mean hit current with the same exponential
  I–V as a plain weak-inversion R_F (the pile-up shift of the integration notes).
* R_F gate coupling: at 30 % occupancy R_F carries the mean hit current (4.8 nA). A
  weak-inversion device with a fixed gate and its source on FB has an incremental resistance of
  U_T/I there, whatever its size, so the CSA level discharged with ~35 ns and the discharge
  current (which the shaper turns into a baseline shift of C1·R2·I/C_F) followed every burst:
  four hits in a row raised it about fourfold. XCG (~75 fF, 7 µm) makes XRF's gate vgc follow FB with
  k ≈ 0.84–0.86 (100 MHz) against the drawn vgc's ~15 fF (0.96–0.97 on the schematic), so a fast change of the level changes R_F's current by exp((1 − k/n)·ΔV/U_T)
  instead of exp(ΔV/U_T). The incremental discharge at the operating point is 1.9 (ff_cold) to
  3.4 (ss_hot) times slower (table below), while the DC I–V, and so the mean shift, is unchanged.
* The gate returns to vgf through XRG ∥ XRG2 (NMOS 0.15 µm / 2 µm). Each has its gate one PMOS
  follower Vsg above one end (XRGF on vgc, XRGF2 on vgf, ~1–4.6 nA each from XPBD through XRGM/XRGM2), so the
  pair conducts more as vgc and vgf part in either direction and never slews. A plain
  weak-inversion device with a fixed gate saturates at its bias current once vgc is ~100 mV
  away: the gate then lagged FB by a few microseconds at the start of a hit pattern and the CSA
  output ran to its rail. The return is 8 MΩ at ss_hot and 1.05 MΩ at ff_cold, so the gate
  time constant (~0.7 µs to ~95 ns with the drawn vgc) is longest at the slow corners, where the margin is short
  and the CSA has the most headroom above its pile-up level.
* The follower outputs ng and ng0 must rise with vgc on the follower current alone. Drawn, each
  carries ~11 fF of wiring; at 0.5–2.3 nA (XRGM 0.2 µm) ng lagged a rising vgc, the return
  weakened and the pile-up shift at ss_hot rose to 185 mV (229 mV with 22 fF on ng before the
  layout fix, 146 mV without ng's wiring). XRGM and XRGM2 at 0.4 µm (1/50 of XPBD) give 144 mV.
  A larger XCG (9 µm, k ~0.9 drawn) also lengthens the level's excursion: 161 mV at ss_hot.
* The gate network loads FB with ~2.5 fF on the schematic and ~12 fF drawn (vgc's capacitance and
  wiring in series with XCG, csa_gate.sp). XRF's
  gate–drain capacitance would couple the moving gate into IN (0.16 fF of IN–FB stray at
  ff_cold, 3 % of C_F, when XRF's drain was on IN); XRFD keeps IN on a device with a static gate.
* Bias: all currents come from IB (NMOS diode XMB0). The M2 and M4 gates are fed through
  rhigh + cmim filters (~400 kΩ / 210 fF, ~2 MHz), because the diodes' noise would
  otherwise enter X multiplied by the 12:1 mirror. A second diode in weak inversion (XMBW)
  biases the follower sink (through its own filter) and the replica sinks with a low Vdsat.
* Booster at 20 µA (XMPC = 2 × MPB): the booster's voltage noise appears at X and enters
  the fold as (gds1 + gds2)·v_X. At ff_hot (IB 19.4 µA) M2 sits near triode and gds2 is
  ~6× its tt value, so at 10 µA the booster and its load were 30 % of the channel noise.
  Twice the current raises MGB's gm and lifts X by ~20 mV at ff_hot (MGB widened from 12 to
  18 µm, so that M3 keeps 51 mV at ss_cold with 10 µA in); the booster is now 18 % at ff_hot.
* Wire loads: none in the netlist; the drawn block's wiring is in its extracted netlist (Layout below).

### Device sizes

The netlist gives a few words beside each device. The full reasons, with the figures of the
sizing runs, are these.

Gain stage:

| device | size | reason |
|---|---|---|
| M1 | 30u/0.13u, 6 fingers | input, gm ~1.57 mS at 101 µA (gm/Id ~15.5). Minimum L and 30 µm give ~33 fF of gate and overlap, near the ENC and speed optimum beside the 50 fF detector (24 µm: 2 % faster, more noise) |
| M2a–M2c | 6u/1u, 4 fingers each | fold sinks, each 4 fingers of the 1.5u/1u IB diode, the same finger as XMB0 for an exact copy (40 µA nominal, ~37 µA at the operating point). Strong inversion (Vov ~0.2 V) keeps gm2 well below gm1 for noise. In all ~112 µA, M1's ~102 µA plus M4's 10 µA |
| M3 | 4u/0.3u | cascode at 10 µA. L = 0.3 µm puts ~4 fF less gate on X than 5u/0.5u, which moves the X pole up (+4° of phase margin, 10 % faster). W = 4 µm keeps Vds,sat at 0.12 V (64 mV of margin at ss_cold when it was sized; the present operating point below gives 51 mV) |
| M4 | 12u/1.5u, 2 fingers | load at 10 µA = 1 × MPB, W/L = 8 as MPB, Vsd,sat ~0.2 V. Against a 20 µA load it puts half the drain capacitance on LOOP, its ro of ~2 MΩ raises A0 1.8×, and M1 gets the 10 µA |
| MF | 25u/0.5u, 5 fingers | follower at 25 µA, output ~1.8 kΩ at tt. C1 (~190 fF in the sizing estimate, 221 fF in the present shaper) draws current while the shaper's summing node settles; at 10 µA, through the ~5 kΩ output, that let OUT creep 15–20 % for ~10 ns, and 30 µA pushed the ff_hot range ratio to 0.2755. L = 0.5 µm gives ~0.12 V less Vt than minimum L, so OUT stays at ~0.2 V at ss_cold |
| MFS | 100u/1u, 10 fingers | follower sink, 25 µA = 5 × MBW at MBW's density (weak inversion, Vds,sat ~0.1 V); its gate sits on its own filtered node vbf |

Feedback, C_F and the range switch:

| device | size | reason |
|---|---|---|
| XCF1 | cmim 1.65u × 1.65u | C_F unit of range A, 4.35 fF, top plate on IN. With its drawn plate fringe (~0.18 fF) and the FB–fs and IN–FB strays (~0.2 fF) it makes ~4.75 fF, which gives the 1.8 µm unit's schematic step (~26 mV in the channel at tt) |
| XCF2–XCF4 | cmim 1.65u × 1.65u | range B only; the same unit (and the same fringe) gives a 4:1 ratio by count |
| XSWN | 3u/0.13u | range switch NMOS, on in range B. It was 12 µm; at 3 µm its junction and overlap put ~2.5 fF on FB and LOOP, and the range-B margin that the wider switch bought now comes from XCC |
| XSWP | 6u/0.13u | range switch PMOS. It carries the TG where FB sits high (ff corners, FB ~0.95 V); ~4.5 fF on LOOP |
| XCC | cmim 12u × 12u | range-B compensation, ~217 fF (see Topology for its history) |
| XSCN | 4u/0.13u | XCC switch NMOS, on in range B. Its on-resistance (a few kΩ) with XCC is the lead zero; 2u/4u left 42° at ss_cold |
| XSCP | 8u/0.13u | XCC switch PMOS (FB high at the ff corners); the 4u/8u pair puts ~9 fF on LOOP in range A |
| XCHL | 0.3u/0.13u | range A: holds fc at vr (IN's DC level), so the off XCC switch sees ~0 V and leaks nothing from LOOP |
| XHLD | 0.3u/0.13u | range A: joins fs to the holder XHLR (off in range B). Holding fs at vr keeps the off switch at ~0 V; holding it at VSS halved A0 |
| XHLR | 0.2u/2u | fs holder resistance, an R_F copy (30–800 MΩ, gate from the R_F replica); see Topology |
| XINP, XINN | 0.6u/0.13u, 0.3u/0.13u | RANGE inverter; RANGE is a static pin, so minimum size |

Feedback, R_F and its replica bias:

| device | size | reason |
|---|---|---|
| XRF | 0.2u/2u | R_F, weak-inversion PMOS. FB is its source on a hit; the well is on vr (quiet, IN's DC level); the gate vgc follows FB and rests at vgf |
| XRFD | 0.6u/0.3u | R_F's drain half, gate on the static vgf. At 20 × XRF's W/L it leaves XRF to set the current, and it screens IN from the moving gate (IN–FB stray 0.16 fF at ff_cold without it) |
| XRFR | 34u/2u, 4 fingers | R_F replica, 170 × XRF's width at ~60 nA. Set between tau_F ≥ 100 ns at ff_cold (137 ns when sized) and a pile-up shift ≤ 150 mV at ss_hot (146 mV on the denser counted frames when sized) |
| XRFS | 0.8u/4u | replica sink, ~50 nA (W/L 0.2 against MBW's 20 at 5 µA). Deep weak inversion keeps vgf ≥ 0.15 V workable |
| XM1R | 3u/0.13u | IN replica at ~3 µA, 1/3 of M1's density. The lower density offsets M1's DIBL (Vsd 0.75 V at M1 against 0.5 V here), so vr sits near IN |
| XM1RS | 10u/1u | IN replica sink, 2.5 µA = MBW/2 |

R_F gate coupling:

| device | size | reason |
|---|---|---|
| XCG | cmim 7u × 7u | ~75 fF against ~15 fF on the drawn vgc (devices ~2.5 fF, wiring ~12 fF), k ~0.83. 9u × 9u (k ~0.9) raised the ss_hot pile-up shift to 161 mV (row 150) |
| XRG | 0.15u/2u | return while vgc is above vgf. Its gate ng = vgc + Vsg, so it conducts more as vgc rises; short and narrow to keep vgc's capacitance low |
| XRG2 | 0.15u/2u | return while vgc is below vgf (the mirror of XRG). Together 8 MΩ (ss_hot) to 1.05 MΩ (ff_cold) at the 1/50 follower current; with ~90 fF on the drawn vgc the gate time constant is ~0.7 µs to ~95 ns |
| XRGF, XRGF2 | 1u/1u | followers vgc → ng and vgf → ng0, each well on its source (no body effect). Wide for a low Vsg, which makes XRG weak without a long gate on vgc |
| XRGM, XRGM2 | 0.4u/2u | follower current ~1 nA (ss_cold) to ~4.6 nA (ff_hot), 1/50 of XPBD's. ng's ~11 fF of wiring must follow vgc up (at 1/100 the lag raised the ss_hot shift to 185 mV). They run from VDD because ng sits near vr at ss_cold |
| XPBD | 20u/2u, 2 fingers | VDD-side weak-inversion diode, 70–100 nA, bias of the follower sources. 20 µm rather than 5 µm gives 4× less follower current and a 4× higher return at ss_hot |
| XPBS | 0.8u/4u | XPBD's sink, the same device as XRFS |

Bias from IB and its filters:

| device | size | reason |
|---|---|---|
| XMB0 | 1.5u/1u | IB diode, the 10 µA unit, W/L = 1.5 in strong inversion; master of M2 through the XRFN/XCFN filter |
| XMB1 | 1.5u/1u | one unit, 10 µA into the PMOS load diode |
| XMPB | 12u/1.5u, 2 fingers | PMOS diode, 10 µA at M4's density (M4 = 1 × XMPB) |
| XMPC | 24u/1.5u, 4 fingers | booster load, 20 µA = 2 × MPB. MGB's gm rises ~1.6×, so its noise and this load's, referred to X, fall ~40 % (at ff_hot, with M2 near triode and X's conductance high, the booster was 30 % of the noise at 10 µA) |
| XMGB | 18u/0.5u, 3 fingers | cascode gain booster, a common-source stage X → vc3 at 20 µA that holds X at its Vgs (0.30–0.34 V at ss_cold). 18 µm at 20 µA is 12u/10 µA's density less ~15 mV, so M3 keeps 51 mV at ss_cold with 10 µA in (12 µm left 31 mV). L = 0.3 µm would cost M3 its ss_cold margin |
| XMPW | 6u/1.5u | 5 µA into the weak-inversion diode |
| XMBW | 20u/1u, 2 fingers | weak-inversion NMOS diode at 5 µA, the low-Vdsat master of the follower and replica sinks |
| XRFN | rhigh 0.5u/135u | ~400 kΩ (rhigh, ~1.36 kΩ/sq, no DC current); with XCFN a pole at ~2 MHz, far below the ~100 MHz signal band. Without the filter the IB diode's noise reached X through the 12:1 mirror and was the largest ENC term |
| XCFN | cmim 12u × 12u | ~210 fF; it also holds the M2 gates against X's kick-back through Cgd |
| XRFW | rhigh 0.5u/135u | ~400 kΩ on the follower-sink gate. It isolates vbw (R_F and IN replicas) from the sink's Cgd kick; on the shared vbw the kick decayed over ~5 ns and made OUT creep |
| XCFW | cmim 25u × 25u | ~0.9 pF. It holds the sink gate, so the Cgd kick of a hit is ~2 % of the step and decays only over ~0.5 µs (a plain gain loss, no creep); with no capacitor 9 % of the step was lost |
| XRFP | rhigh 0.5u/135u | ~400 kΩ for the M4 and booster-load gate. A triode MOS here turned off at ss_cold and let LOOP pull M4's gate, which halved A0 |
| XCFP | cmim 12u × 12u | ~210 fF to VDD; it also decouples M4's gate at the loop crossover |

## Figures

Hand benches in `benches/hand/`, run by `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER). Runs of 2026-12-23 04:16-04:18 UTC on the present netlist (the supply-current row: 02:58 UTC, before XRGM went from 0.2 to 0.4 µm, which adds ~2 nA), ngspice 45, transistor level,
no extraction. IB = 10 µA from an ideal source at every corner in these block benches.

| what | tt | ss_cold | ss_hot | ff_cold | ff_hot | spec | bench |
|---|---|---|---|---|---|---|---|
| OUT step, range A, 1000 e- (mV) | 29.6 | 27.2 | 26.8 | 32.1 | 31.7 | — | csa_step.sp |
| LOOP step, range A (mV) | 35.8 | 33.1 | 33.1 | 38.5 | 38.5 | ~Q/C_F | csa_step.sp |
| OUT step, range B (mV) | 7.47 | 6.63 | 6.57 | 8.29 | 8.13 | — | csa_step.sp |
| step ratio B/A | 0.252 | 0.244 | 0.245 | 0.258 | 0.257 | 0.225–0.275 | csa_step.sp |
| OUT 10–90 % rise, range A (ns; input pulse 1.8 ns) | 2.03 | 1.95 | 2.13 | 2.01 | 2.28 | — | csa_step.sp |
| LOOP DC (V) | 0.731 | 0.511 | 0.568 | 0.908 | 0.973 | — | csa_step.sp |
| OUT DC (V) | 0.404 | 0.162 | 0.259 | 0.582 | 0.682 | — | csa_step.sp |
| amplifier gain A0 = v(loop)/v(in), 10 kHz | 1479 | 1708 | 1411 | 1319 | 842 | ≥300 (≥600 ss_cold) | csa_loop.sp |
| loop unity-gain freq., range A (MHz) | 164 | 181 | 152 | 162 | 127 | — | csa_loop.sp |
| phase margin, range A (deg) | 73.6 | 71.9 | 71.5 | 75.8 | 74.7 | ≥45 (aim 60) | csa_loop.sp |
| loop unity-gain freq., range B (MHz) | 141 | 301 | 146 | 147 | 118 | — | csa_loop.sp |
| phase margin, range B (deg) | 83.0 | 81.4 | 92.4 | 81.4 | 79.4 | ≥45 (aim 60) | csa_loop.sp |
| R_F small-signal at rest (MΩ) | 155 | 745 | 488 | 29.5 | 36.2 | — | csa_rf.sp |
| tau_F = R_F × C_F unit at the corner, at rest (ns) | 675 | 3545 | 2321 | 116 | 142 | ≥100 | csa_rf.sp |
| FB − IN shift carrying 4.8 nA (mV) | 95 | 126 | 142 | 51 | 64 | ≤150 | csa_rf.sp |
| R_F current at FB − IN = 150 mV (nA) | 23.1 | 10.7 | 5.9 | 66.8 | 38.7 | — | csa_rf.sp |
| incremental discharge at 4.8 nA: 1/e of a 200 e- step (ns) | 62 | 72 | 105 | 35 | 51 | — | csa_tauinc.sp |
| the same with the previous fixed-gate R_F and the 5.15 fF unit (ns) | 27.5 | 28.5 | 36.8 | 19.6 | 25.7 | — | csa_tauinc.sp |
| R_F gate return XRG ∥ XRG2 at rest (MΩ) | 2.46 | 2.85 | 7.95 | 1.05 | 3.36 | — | csa_gate.sp |
| share of FB on R_F's gate, 1 MHz / 100 MHz | 0.77 / 0.97 | 0.83 / 0.97 | 0.95 / 0.97 | 0.48 / 0.96 | 0.82 / 0.96 | — | csa_gate.sp |
| the same, extracted netlist | 0.71 / 0.84 | 0.75 / 0.85 | 0.84 / 0.86 | 0.47 / 0.82 | 0.74 / 0.83 | — | csa_gate.sp |
| load of the gate network on FB, 100 MHz (fF; extracted) | 2.5 (11.8) | 2.5 (11.9) | 2.4 (11.8) | 2.7 (11.8) | 2.5 (11.6) | — | csa_gate.sp |
| IN–FB capacitance beyond C_F, range A (fF) | 0.007 | 0.006 | 0.005 | 0.013 | 0.015 | \|·\| ≤ 0.1 | csa_stray.sp |
| range-B IN–FB capacitance / unit | 4.000 | 3.938 | 3.987 | 4.002 | 4.003 | 4 | csa_stray.sp |
| ENC, CSA alone behind an ideal CR-RC (1.6 / 0.9 ns) (e- rms) | 59.6 | 56.2 | 66.5 | 57.0 | 69.6 | channel ≤80 (CSA target ≤55 tt) | csa_noise.sp |
| supply current from VDD, block only (µA) | 187 | 173 | 177 | 198 | 197 | ≤200 at tt | csa_op.sp |
| LOOP 63 / 90 / 98 % after a 100 ps hit, 200 fF on OUT (ns) | 1.06 / 1.69 / 2.12 | 0.98 / 1.54 / 1.92 | 1.17 / 1.83 / 2.26 | 1.00 / 1.58 / 1.93 | 1.29 / 2.03 / 2.48 | — | csa_speed.sp |
| the same, extracted netlist | 1.23 / 2.04 / 2.77 | 1.13 / 1.84 / 2.45 | 1.37 / 2.20 / 2.90 | 1.16 / 1.94 / 2.54 | 1.51 / 2.48 / 3.25 | — | csa_speed.sp |
| OUT 63 / 90 %, extracted netlist (ns) | 1.60 / 2.50 | 1.57 / 2.42 | 1.86 / 2.85 | 1.46 / 2.29 | 1.86 / 2.91 | — | csa_speed.sp |

The supply current is the VDD current printed by csa_op.sp minus the bench's 10 µA IB
source. The csa_speed.sp rows are runs of 06:19 UTC; their times run from the hit's centre. In the channel the bias block delivers 6.3 µA (ss_cold) to 19.4 µA (ff_hot), and
the CSA's currents scale with it. The phase margins come from Tian's method with the loop
broken between LOOP and FB (two excitation copies in one AC run; 50 fF detector on IN,
100 fF on OUT). csa_rf.sp takes R_F's DC I–V, where the gate sits at vgf, so its rows describe
the mean pile-up shift and the discharge at rest. csa_tauinc.sp holds the closed-loop CSA at
the 30 % operating point with a 4.8 nA sink on IN and gives a 200 e- step (32 aC); the decay is
not a single exponential, because the gate's return adds a slower part of small amplitude.
The fast part is set by the share of FB on the gate; at the fast corners the return is short
(1.05 MΩ at ff_cold), so the gate lets go of FB after ~95 ns (drawn vgc) and the gain is smallest there.

### Channel figures with this CSA drawn (signoff sim, 2026-12-23)

Command: `signoff sim signoff/kabrel.toml frames pulse noise loops startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (04:06–04:14 UTC), with the CSA and the shaper from their
extracted layouts (the CSA cell carries `layout` and `parasitics = "c"` in signoff/kabrel.toml),
bias and discriminator as schematics. "schematic" is the same run of 02:46 UTC with the CSA's
schematic before the resize (C_F unit 1.8 µm, XCC 9 µm, XCG 5 µm, XRGM 0.2 µm). This run had
XCC at 11 µm. XCC went to 12 µm afterwards (04:36 UTC), so the range ratio and range-B rows
below are those of 11 µm.

| channel figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | schematic (tt / ss_cold / ss_hot / ff_cold / ff_hot) | row |
|---|---|---|---|---|---|---|---|
| wrong frames, 10 ns frames (lead-in wrong) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 at every corner | 0 |
| range-A shaper peak (mV) | 224.4 | 217.8 | 196.6 | 230.6 | 202.0 | 229.2 / 221.7 / 199.7 / 235.7 / 205.9 | ≥180 |
| range ratio B/A | 0.258 | 0.255 | 0.245 | 0.266 | 0.270 | 0.253 / 0.245 / 0.242 / 0.260 / 0.263 | 0.225–0.275 |
| recovery, range A / B (ns) | 5.44 / 5.73 | 7.99 / 9.71 | 7.08 / 8.06 | 7.73 / 4.04 | 7.22 / 6.26 | 4.93 / 4.99, 7.31 / 8.29, 6.49 / 7.06, 6.92 / 3.48, 6.51 / 5.76 | ≤10 |
| CSA step at OUT, range A, pulse bench (mV) | 25.9 | 23.9 | 23.5 | 28.0 | 27.7 | — | — |
| ENC, range A (e- rms, noise bench) | 54.5 | 49.3 | 55.1 | 55.8 | 65.6 | 59.7 / 53.6 / 59.1 / 62.1 / 72.1 | ≤80 (stretch 60) |
| CSA A0 (loops bench) | 1402 | 1647 | 1275 | 1285 | 731 | 1383 / 1606 / 1247 / 1282 / 730 | ≥300 |
| CSA loop f_u A (MHz) / PM (deg) | 132 / 77.0 | 112 / 76.0 | 124 / 75.3 | 149 / 78.1 | 152 / 76.0 | 165 / 75.0, 142 / 73.6, 157 / 72.9, 182 / 76.6, 185 / 74.5 | PM ≥45 |
| CSA loop f_u B (MHz) / PM (deg) | 137 / 81.3 | 190 / 76.5 | 140 / 88.1 | 161 / 80.1 | 170 / 76.8 | 191 / 77.7, 248 / 72.0, 193 / 82.2, 221 / 77.3, 233 / 73.6 | PM ≥45 |
| CSA pile-up shift, frames bench (mV) | 100.4 | 128.6 | 143.6 | 57.8 | 73.7 | 99.9 / 130.7 / 146.2 / 56.5 / 71.9 | ≤150 |
| least hit excursion, 28 counted frames (mV) | 162.1 | 139.9 | 135.7 | 178.1 | 161.5 | 174.6 / 154.7 / 147.8 / 187.1 / 170.1 | goal ≥162.5 |
| latest DOUT fall (ns) | 9.88 | 12.27 | 11.00 | 8.41 | 7.83 | 9.07 / 11.21 / 10.09 / 7.78 / 7.25 | goal ≤9 |
| wrong frames, 7.5 ns frames | 0 | 7 | 2 | 0 | 0 | — (0 at ss_cold in a hand run) | stretch 0 |
| startup: wrong frames | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| channel power, frames bench (mW) | 0.665 | 0.351 | 0.571 | 0.937 | 1.437 | 0.665 at tt | ≤1.4 at tt |

The offset bench (`signoff sim signoff/kabrel.toml offset`, five corners at 1.08 V, 0 and 85 °C, 30 seeds,
04:18–04:35 UTC) gives σ 4.08–4.30 mV (row 6 mV) with the drawn CSA.

Every locked row holds at the five corners with the drawn CSA. Against the schematic, range A's
loop is 20–30 % slower (the wiring on OUT, x, LOOP and FB, XCG's larger load on FB and the
smaller C_F's lower feedback factor), and the margin figures fall: the least hit excursion by
9–13 mV and the latest fall by ~1 ns at the slow corners; the 7.5 ns frames (a stretch row)
lose 7 frames at ss_cold and 2 at ss_hot. The margin run below is of the schematic.

### Error-rate margin (margin run, 2026-12-23)

Command: `python3 tools/margin.py tt ss_hot -j 2` and `python3 tools/margin.py ss_cold ff_cold
ff_hot -j 2` (02:54 and 02:58 UTC): 300 seeded frames at 30 % occupancy after a 120-frame
lead-in, the noise bench for σ_noise and 30 mismatch seeds of the offset bench per corner.
margin.py stops at ss_cold, because DOUT's last edge (a hit 6 ns into the last frame) falls
after the end of the frames bench's record; the ss_cold row was computed from the same run
folders by the same functions with that one unfinished edge left out. "before" is the previous
CSA, run the same way at 02:30 and 02:39 UTC.

| corner | least hit excursion (mV) | 1 % / median hit excursion (mV) | deepest empty frame (mV) | errors per frame, offset toward / away (ppm) | before: least (mV), errors toward / away (ppm) |
|---|---|---|---|---|---|
| tt | 169.1 | 170.5 / 199.5 | 9.4 | 3.8e-5 / 0.045 | 159.7, 0.0011 / 0.93 |
| ss_cold | 159.4 | 159.6 / 183.8 | 92.3 | 1.0e4 / 578 | 122.3, 8.2e3 / 1.1e3 |
| ss_hot | 149.2 | 151.4 / 168.3 | 49.2 | 1.9 / 2.8 | 122.4, 9.3 / 805 |
| ff_cold | 173.4 | 181.1 / 214.9 | −1.9 | 8.5e-5 / 0.050 | 191.7, 4.1e-6 / 4.0e-4 |
| ff_hot | 162.4 | 163.4 / 187.0 | −1.2 | 0.015 / 3.2 | 168.9, 0.001 / 0.75 |

At ss_cold the estimate is set by the empty frames: a hit late in a frame still holds sh_out
92 mV below VREF in the next frame (the shaper's pulse outlasts the 10 ns frame there, review
F2). With the previous CSA the deepest empty frame was 89.3 mV.

### Operating point at ss_cold (1.08 V, 0 °C, wcs), at rest, range A, IB = 10 µA

Command: `python3 tools/hand_deck.py benches/hand/csa_op.sp ss_cold FOLDER`.
margin = |Vds| − Vdsat (the model's vdss). Nodes: IN 0.515, LOOP 0.511, OUT 0.162,
X 0.338, vr 0.563, vgf (R_F gate) 0.259, vc3 0.813 V.

| device | role | Id (µA) | margin (V) |
|---|---|---|---|
| XM1 | input PMOS | 103.0 | 0.601 |
| XM2a/b/c | fold sink (each) | 37.7 | 0.151 |
| XM3 | cascode | 10.0 | 0.051 |
| XM4 | PMOS load | 10.0 | 0.399 |
| XMGB | cascode booster | 19.5 | 0.705 |
| XMPC | booster load | 19.5 | 0.097 |
| XMF | follower | 22.3 | 0.813 |
| XMFS | follower sink | 22.3 | 0.057 |
| XMB0 / XMB1 | IB diode / mirror | 10.0 | 0.317 / 0.326 |
| XMPB / XMPW | PMOS diode / to weak diode | 10.0 / 5.1 | 0.397 / 0.633 |
| XMBW | weak NMOS diode | 5.1 | 0.172 |
| XM1R / XM1RS | IN replica / sink | 3.3 | 0.395 / 0.458 |
| XRFR / XRFS | R_F replica / sink | 0.06 | 0.211 / 0.155 |

The main devices are unchanged by the R_F gate network (re-run 2026-12-23, 02:58 UTC: M3
51.7 mV, MFS 57 mV). The gate network itself draws 73 nA in XPBD and 0.54 nA in each follower
source (XRGM keeps 0.47 V above its Vdsat); vgc rests at vgf (0.255 V), ng at 0.513 V.

Smallest margins: M3 51 mV, MFS 57 mV. In the channel at ss_cold the bias block gives
6.3 µA, and the margins there are M3 104 mV and MFS 97 mV. With the 4.8 nA pile-up current
LOOP rises by ~130 mV and M3's margin grows by as much. The fold sink M2 is the tight device
at the hot corners: in the channel its margin is 44 mV at ss_hot (29 mV before), and at ff_hot (IB 19.4 µA,
X 0.24 V) it is in triode by 57 mV (75 mV before); A0 there is 730 (channel) / 842 (block).

## Layout

`layout/kabrel_csa.tcl` (helpers in `layout/common.tcl`) places the kit's sg13g2:: generator
cells and wires them with metal and vias. `make layout` runs it in Magic in batch mode with the
kit's magicrc and writes `build/layout/kabrel_csa.gds`. The block is 84.7 × 112.6 µm
(9534 µm² by the LVS check). Ports are labelled on Metal4: FB under C_F1 and IN above C_F3 at the C_F row,
LOOP and OUT at the top of their verticals in the gain rows, RANGE, IB, VDD and VSS at the top
edge. The channel joins LOOP to FB with a Metal5 strap that goes round IN's wiring and enters
C_F1's FB tab from below: 2.9 fF, drawn on this layout and extracted, with 0.002 fF of added IN coupling
(ip/kabrel_channel.md). The netlist drawn is `ip/kabrel_csa.spice` as it stands; no device is split.

![kabrel_csa layout](../doc/kabrel_csa_layout.png)

From the bottom up:

- **Feedback network** (its own section of the script). Row F1 holds the NMOS of the range
  switches, the fs and fc holders, the RANGE inverter, R_F's gate return (XRG, XRG2) and the
  replica sinks. Row F2 holds the switch PMOS (on VDD), R_F (XRFD and XRF) and XHLR in an
  n-well on vr, the gate followers XRGF and XRGF2 each in a well on its own source with their
  current sources XRGM and XRGM2 in a VDD well between them (so that ng and ng0 stay short,
  with empty tracks beside them and their verticals 5.6 µm apart), the R_F
  replica (a second vr well) and the VDD-side bias. XCG (7 µm) stands left of the rows by the FB and vgc verticals, XCC
  (12 µm) over the right end of F1. The rows leave room, so that this part can be redrawn alone.
- **C_F row.** Six cap_cmim units of 1.65 × 1.65 µm, centred at a 3.70 µm pitch: a dummy, C_F1 (FB),
  C_F2–C_F4 (fs), a dummy. Both plates of each dummy go to VSS, so LVS drops them. A TopMetal1
  wire joins the four top plates (IN), and IN leaves above C_F3, an fs unit, on a vertical
  that runs under C_F3 down to XRFD's drain and up to M1's gate. A 0.2 µm Metal5 strip on VSS
  stands in the gap between the C_F1 and C_F2 plates.
- **Gain rows.** G2 holds M1 (its gate under the IN vertical), M4, the booster load and the
  PMOS bias; G1 the three fold sinks, MGB, M3 and the follower, so that x and LOOP stay
  short; G3 the follower sink and the IB mirror. Each row has one Metal3 track per net on each
  side, and Metal4 verticals join the tracks. The x and LOOP tracks have an empty track on
  each side.
- **Bias filters.** The three rhigh resistors (0.5 × 135 µm) are drawn as 6 straight segments
  of 22.5 µm each, in series on Metal1 and Metal2 (LVS merges them). XCFW lies over them,
  XCFP below them, and XCFN over the right end of F2, which its VSS plate shields.
- **Range switches.** The four switch devices are drawn in the script, not by the generator:
  one finger with its source and drain contacts (two cuts each) at opposite ends of the
  width. FB leaves on the near side, fs and fc at the gate end on the gate side, so the two
  nets' metals never face each other. With the generator's full-width contacts and both
  columns on one side, FB–fs was 3.2 fF and the range-A step fell by 26 %; with contacts on
  20 % of the width, in the middle, it was 0.62 fF.

### Checks

`signoff run signoff/kabrel_csa.toml` (kind analog, corners tt, ss_cold and ff_hot), 2026-12-23 04:17 UTC:

| check | result |
|---|---|
| DRC (kit KLayout deck; density and antenna rules not run) | no violation |
| LVS | 50 devices and 8 ports match |
| pex (parasitics "c") | 427 fF of wiring |
| spec step_a (block bench, extracted) | 24.0 mV at ss_cold, 18 to 40 mV |
| verdict | SIGNOFF PASS |

The block bench (`benches/csa_block.sp`) draws 160 aC out of IN in 1.8 ns with 50 fF of
detector on IN, LOOP joined to FB, RANGE at 0, IB 10 µA from a bench source and 250 fF on OUT.

| corner | OUT step, extracted (mV) | the 1.8 µm unit's extracted layout (mV) |
|---|---|---|
| tt | 25.96 | 22.53 |
| ss_cold | 24.00 | 20.75 |
| ff_hot | 27.69 | 24.22 |

### Extracted wiring

Each node's wiring capacitance to all other nets (extracted netlist), against the estimate that
the netlist carried before.

| node | extracted (fF) | largest parts (fF) | first drawing (fF) |
|---|---|---|---|
| IN | 6.99 | VSS 2.31, VDD 1.41, fs 1.20, vr 0.85, rm 0.50, FB 0.27 | 7.15 |
| LOOP | 9.89 | VSS 4.13, VDD 2.11, vc3 1.42, OUT 0.77, x 0.77 | 9.89 |
| FB | 9.34 | VSS 5.71, vgc 1.38, VDD 0.65, fc 0.37, IN 0.27, fs 0.23 | 9.02 |
| OUT | 18.04 | VSS 8.49, VDD 4.78, vbf 3.70 | 18.04 |
| x | 20.25 | VSS 9.32, VDD 7.64, vbn 1.19, vc3 0.95 | 20.25 |
| fs | 14.97 | VSS 6.95, RANGE 1.25, IN 1.20, fc 1.22, vr 1.11 | 15.09 |
| vgc | 12.28 | VSS 5.02, vgf 1.61, FB 1.38, vr 1.06 | 11.58 |
| ng | 10.74 | VSS 2.28, RANGE 1.55, vpb 1.22, VDD 1.17 | 22.56 |
| ng0 | 10.92 | VSS 3.37, vpb 1.84, vbw 1.16, vgf 1.01 | 23.02 |

- IN–FB is 0.27 fF. About 0.18 fF of it lies between C_F1's own top plate and the margin of
  its bottom plate, and every unit has the same (C_F4's top plate to fs: 0.19 fF), so it
  scales both ranges alike. The wiring adds about 0.08 fF.
- FB–fs is 0.24 fF. In range A fs floats, so this coupling reaches IN through the three spare
  units: with fs's own 15 fF about half of it adds to C_F. On the schematic alone, 0.62 fF
  between FB and fs raised the range ratio at ff_hot from 0.260 to 0.280 (`csa_step.sp`).
- IN–rm (0.72 fF) lies across XRFD's own contacts; rm is a small node (1.8 fF), and its 0.09 fF
  to FB puts about 0.04 fF more between IN and FB.
- `csa_stray.sp` on the extracted netlist gives 0.59–0.61 fF of IN–FB capacitance beyond C_F in
  range A (0.005–0.015 fF on the schematic), and range B 4.18–4.40 units (04:16 UTC). The
  1.65 µm unit (4.35 fF) is sized so that unit and strays (~4.95 fF at tt) give the range-A
  step that the 1.8 µm unit gave on the schematic.
- x and OUT carry most of the wiring: the drain strips of M1 and of the follower lie 0.51 and
  0.88 µm from their sources. vgc carries 12.3 fF against the ~3 fF of the schematic; with XCG
  at 7 µm (~75 fF) R_F's gate follows FB with k 0.82–0.86 at 100 MHz (0.75 with 5 µm).
- ng and ng0 (the gate followers' outputs) carried 22–23 fF in the first drawing: their tracks
  ran side by side to XRGM/XRGM2 at the far end of F2. See the R_F gate coupling notes above.

### Extracted figures

Hand benches in `benches/hand/` on the extracted netlist (`build/extracted/kabrel_csa.spice`,
each deck's include pointed at it), with the present schematic in brackets (ngspice 45,
2026-12-23 04:15–04:18 UTC; 50 fF on IN, 100 fF on OUT):

| corner | step A (mV) | B/A | f_u A (MHz) | PM A (°) | f_u B (MHz) | PM B (°) | bench |
|---|---|---|---|---|---|---|---|
| tt | 25.83 (29.60) | 0.264 (0.252) | 138 (164) | 75.8 (73.6) | 139 (141) | 81.0 (83.0) | csa_step, csa_loop |
| ss_cold | 23.90 (27.22) | 0.255 (0.244) | 153 (181) | 74.1 (71.9) | 250 (301) | 76.7 (81.4) | csa_step, csa_loop |
| ff_hot | 27.44 (31.70) | 0.269 (0.257) | 108 (127) | 76.7 (74.7) | 115 (118) | 77.8 (79.4) | csa_step, csa_loop |

The channel with both drawn blocks is in "Channel figures with this CSA drawn" above. The first
drawing (1.8 µm unit, XCC 9 µm, XCG 5 µm, XRGM 0.2 µm) gave, in hand runs of 03:20 UTC, a range-A
peak of 173.5 mV at ss_hot (row 180), a ratio of 0.276 at ff_hot (row 0.275) and, on the frames
bench, a pile-up shift of 229 mV at ss_hot (row 150). Range A's feedback capacitance is
0.59–0.61 fF above C_F: about 0.18 fF is each unit's own plate fringe, about 0.12 fF comes from
FB–fs through the floating fs and about 0.1 fF from the wiring between IN and FB and from XRFD's
contacts; range B's is 4.2–4.4 units. The present netlist counts these strays in C_F (the 1.65 µm
unit) and in the range-B compensation (XCC, 11 µm in these runs and 12 µm since), and the gate
network's drawn loads in XCG and the follower current.

### Attempts on the drawn block (2026-12-23, 03:25–04:10 UTC, hand runs and signoff sim)

- C_F unit 1.7 µm: ss_hot peak 189 mV, ratio 0.279 at ff_hot (XCC 9 µm). 1.65 µm with XCC 11 µm:
  196.6 mV and 0.270; XCC 13 µm: ratio 0.225–0.249, but the ss_cold range-B recovery 10.6 ns (row 10).
- The pile-up shift of 229 mV came from ng/ng0's wiring (the extracted netlist without it: 146 mV;
  the schematic with 11.6 fF on vgc alone: 148 mV). With XRGM beside the followers, empty
  tracks and ng0's vertical moved (11 fF each): 185 mV; with the follower current doubled: 142 mV
  (4x: 140 mV).
- XCG 9 µm (k ~0.9 drawn): 161 mV at ss_hot on the schematic with the drawn vgc load, 379 mV
  and 13 wrong frames with the slow ng. 7 µm: 143.6 mV, least excursion +2 mV over 5 µm.
- Three empty tracks in F2's strip stack moved XPBD's diffusion 20.9 µm from its n-tap (LU.a,
  20 µm); the strip stack was reordered without them.
- XRGM as two 0.2 µm fingers broke the script's single gate contact (Cnt.f, CntB, LVS short);
  one 0.4 µm finger needs its Metal1 column grown (M1.d).
- XRF's FB column moved left, away from the fs vertical: FB–fs 0.23 → 0.19 fF, ff_hot ratio
  0.270 → 0.269, but the startup bench stopped at ss_cold ('timestep too small' at IN). Reverted.
- The 7.5 ns frames at ss_cold (7 wrong, 5 with the first drawing, 0 on the schematic): removing
  the extracted wiring of OUT, of x/LOOP/FB, of IN/fs or of vgc/ng/ng0 one group at a time left
  3–7 wrong frames; no single group explains them.

### Netlist edits for the drawn block

- None: the netlist has no wire-load estimates, and no device is split.

### Layout traps

| trap | fix |
|---|---|
| Under 0.3 µm the MOS generator's gate contact bar runs the gate's length 0.12 µm from the source and drain pads (M1.b), which are too small (M1.d) | such devices are generated without gate contacts; the script draws one centred poly contact and grows the pads outward |
| The TopMetal1 pad of TopVia1 reaches past a 1.64 µm stub that ends at the via (TM1.a) | stubs run 1 µm past the via |
| A TopMetal1 outlet 1.4 µm from a neighbouring cap's plate (TM1.b, 1.64 µm) | 4 µm between caps placed side by side |
| A Metal5 shield of 0.2 µm in the 0.62 µm gap between C_F plates breaks M5.e (0.24 µm beside runs over 1 µm) | 3.70 µm pitch (0.70 µm gap) |
| Metal4 jumpers under a neighbouring capacitor crossed the VDD and VSS verticals once the capacitor column moved left: LVS found VDD and VSS shorted | the right-hand verticals stand left of the capacitor column, and each capacitor has its own Metal5 links |
| Short tracks (one column at its vertical) below the Metal3 minimum area (M3.d) | every track at least 0.6 µm long |
| The rhigh heads not joined by a jumper or a terminal wire were below the Metal2 minimum area (M2.d) | jumpers on Metal1 and Metal2 |
| Both switch columns on one side: FB–fs 3.2 fF, range-A step −26 % | see Range switches above |
| A poly pad 0.05 µm from the switch's Activ (Gat.d, 0.07 µm) | the pad starts 0.1 µm from it |
| Empty tracks added to a P row's strip stack move its widest device's diffusion away from the n-tap (LU.a, 20 µm) | F2's strip stack has no empty track |
| A 0.4 µm PMOS column is below the Metal1 minimum area (M1.d); two 0.2 µm fingers break the single gate contact of sub-0.3 µm devices | one finger, its Metal1 column grown toward the track |

## Integration notes

* DC levels: LOOP/FB ≈ IN = 0.73 V at tt, 0.51 V at ss_cold, 0.98 V at ff_hot. OUT =
  0.40 V at tt, 0.16 V at ss_cold, 0.68 V at ff_hot. The shaper's input must be AC coupled.
* Load assumptions: OUT drives a capacitive load only (tested with 100 fF to VSS). LOOP
  must see only the FB connection and its wiring, because every fF there costs about 2 %
  of the range-A loop bandwidth.
  IB must stay below about VDD − 0.2 V at the bias block's output (XMB0 Vgs 0.45–0.50 V).
* Pile-up: with 30 % occupancy the CSA baseline (LOOP/OUT) rises by 51–142 mV (block bench,
  R_F's DC I–V), depending on the corner. On the frames bench's denser counted frames (46 %)
  the mean level is 58–144 mV above rest (drawn CSA, 04:06 UTC): with the slower incremental discharge the level takes
  up more of a short excess of hits before R_F's current follows. The shaper sees the level
  only through its slope.
* Layout: XCC's bottom plate goes to VSS and its top plate to fc; the C_F units keep their
  top plates on IN. The bottom-plate parasitics of the C_F units land on FB/LOOP and are
  not in the kit model; keep them and the FB route short. XCG has its top plate on FB and its
  bottom plate on vgc; vgc is a high-impedance node (MΩ) that must be kept short, shielded from
  IN, and free of any other coupling: every 0.1 fF from vgc to IN is 2 % of C_F in range A.

## Open items (this release)

* The closed-loop time constant in range A is about 1.1–1.5 ns drawn (csa_speed.sp, 10 µA IB;
  1.5 ns at ss_cold in the channel, where the bias block gives 6.3 µA), against the 0.25 ns
  target and the 0.5 ns floor. tau = C_IN·C_LOOP/(gm1·C_F) with C_IN ~100 fF and C_LOOP ~90 fF
  drawn: the follower's gate to VDD and bulk (21 fF), the range and XCC switches (17 fF), the
  wiring of LOOP and FB (19 fF), the gate network (12 fF), M4 and M3 (11 fF). The booster leaves
  no slow doublet. With every removable load gone the loop would still take ~0.45 ns at ss_cold.
* In the channel, csa_out also creeps for ~3 ns behind LOOP: the shaper's summing node rises
  ~7.6 mV during a hit and relaxes over ~5 ns, and C1's current through the follower's ~2 kΩ
  output makes the creep. Every step that makes the pulse earlier at ss_cold (smaller follower
  gate, smaller switches, a super source follower that removes the creep) also widens the noise
  band at ff_hot, about 13 e- of ENC per ns gained, and without the creep the shaper's own
  overshoot lengthens recovery_a at ss_cold to ~9.95 ns. The CSA alone therefore keeps its
  sizes; a 10 µA bias at ss_cold would return the pulse 0.56 ns earlier there.
* Error-rate margin: on the frames bench the least hit excursion is 153.8 mV at ss_hot against
  the 162.5 mV budget of doc/margin.md (signoff sim of 2026-12-23 06:15-06:38 UTC, CSA and
  shaper extracted). The pile-up shift at ss_hot (143.6 mV, row 150) bounds how slow the
  discharge may be made. Tried and dropped: R_F's well coupled to OUT as well as its gate
  (+5 mV at ss_hot, but a 164 mV shift), and R_F's well on FB (DC shift 165 mV at ss_hot, 0.21 fF
  IN–FB stray). What would widen the window: an IN replica that tracks IN over process
  (vr − IN is 10 mV at ff_cold and 48 mV at ss_hot; a different density moves every corner alike),
  so that R_F's corner spread, now set against tau_F ≥ 100 ns at ff_cold, shrinks.
* At ss_cold the error estimate of doc/margin.md comes from empty frames after a late hit (the
  shaper's pulse outlasts the frame, review F2), not from the pile-up.
* ENC at ff_hot is 71.6 e- in the channel with the drawn CSA and shaper (same run); target ≤65,
  stretch 60. M1 alone is half of the noise power
  there, the booster and its load 18 %, the fold sink 17 %. The booster's level
  (X = Vgs of MGB) does not track the fold sink's Vdsat: at ff_hot M2 is still in triode
  and X's conductance multiplies the booster noise. A booster whose level follows M2
  (a triode replica of M2 in its source, or a level-shifted input) is the next step.
* Channel recovery is 4.8–8.0 ns at every corner and range (same run). The spread of R_F over the
  corners comes from the replica current (it follows IB, 6.3–19.4 µA) and from the IN
  replica's offset.
* A residual slow component remains on OUT (5 % of the step over ~9 ns at ss_cold in the
  channel): the shaper's C1 current through the follower's output resistance (~2.8 kΩ at
  ss_cold). A 30 µA follower gives 7.7 / 8.1 ns recovery at ss_cold, but raised the ff_hot
  range ratio to 0.2755 (row 0.275).
* The fold-sink headroom tracks poorly over the corners (M2 in triode by 57 mV at ff_hot).
* Drawn and extracted (Layout above); the channel signs off on the drawn CSA and meets every locked
  row. Range A's loop is 20–30 % slower than on the schematic (OUT 18 fF, x 20 fF, LOOP 10 fF of
  wiring, XCG's ~12 fF load on FB). Shorter OUT, x and LOOP wiring (the drain strips of M1 and of
  the follower lie 0.51 and 0.88 µm from their sources) and a smaller FB–fs coupling are the next
  layout steps.
