# kabrel_csa — charge-sensitive amplifier

First stage of the kabrel readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It integrates the charge that a pixel hit pulls out of IN on a switchable feedback
capacitor C_F. The channel collects electrons, so a hit makes LOOP, FB and OUT rise by
Q/C_F (about 31 mV for 1000 e- in range A). A long PMOS R_F discharges C_F. Its gate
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
| OUT | out | source-follower output (25 µA) to the shaper input capacitor (34 cmim units, ~175 fF, + ~18 fF wiring; CSA block benches use 100 fF) |
| LOOP | out | gain node that drives the feedback; the channel ties LOOP to FB |
| FB | in | return of C_F and R_F |
| RANGE | in | static logic: 0 = range A (C_F = 1 unit, 5.15 fF), 1 = range B (4 units); 0/VDD levels; the inverter is inside the block |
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
       filtered mirror)                          +-- TG 4u/8u --fc-- XCC ~100 fF -- VSS  (range B only)
                                                 +-- R_F (XRF + XRFD, PMOS, source FB, drain IN)
                                                 +-- XCG ~40 fF -- vgc (R_F's gate) -- pseudo-resistor -- vgf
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
* Output follower: MF drives the shaper's input capacitor C1 (~175 fF) into the shaper's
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
  puts XCC (~125 fF cmim, node fc) on FB in range B only; the TG's on-resistance and XCC
  form a lead-lag load. Range B then crosses at 159–320 MHz with 72–81° margin (block
  bench), and its ballistic deficit matches range A's, which brings the channel's range ratio
  to 0.242–0.263. XCC grew from 100 fF when the R_F gate network's ~2.2 fF on FB slowed
  range A (ff_hot ratio 0.269 with 100 fF).
  In range A, fc is held at vr like fs. XCC must not sit on fs: there it shunts the spare
  units' feedback through the switch resistance and raised the channel ratio to 0.32.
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
  four hits in a row raised it about fourfold. XCG (~40 fF) makes XRF's gate vgc follow FB with
  k ≈ 0.93–0.95 (100 MHz), so a fast change of the level changes R_F's current by exp((1 − k/n)·ΔV/U_T)
  instead of exp(ΔV/U_T). The incremental discharge at the operating point is 1.9 (ff_cold) to
  3.4 (ss_hot) times slower (table below), while the DC I–V, and so the mean shift, is unchanged.
* The gate returns to vgf through XRG ∥ XRG2 (NMOS 0.15 µm / 2 µm). Each has its gate one PMOS
  follower Vsg above one end (XRGF on vgc, XRGF2 on vgf, 0.5–2.3 nA each from XPBD through XRGM/XRGM2), so the
  pair conducts more as vgc and vgf part in either direction and never slews. A plain
  weak-inversion device with a fixed gate saturates at its bias current once vgc is ~100 mV
  away: the gate then lagged FB by a few microseconds at the start of a hit pattern and the CSA
  output ran to its rail. The return is 23 MΩ at ss_hot and 1.4 MΩ at ff_cold, so the gate
  time constant (~1 µs to ~60 ns) is longest at the slow corners, where the margin is short
  and the CSA has the most headroom above its pile-up level.
* The gate network loads FB with its own ~2.2–2.5 fF (vgc's capacitance in series with XCG). XRF's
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
* Wire loads: Cw_in 3 fF, Cw_loop 3 fF, Cw_x 2 fF, Cw_out 4 fF, Cw_fb 2 fF (estimates).

The reason for each device's size is given in the comment beside it in the netlist.

## Figures

Hand benches in `benches/hand/`, run by `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER). Date of all runs: 2026-12-23 (02:58 UTC), ngspice 45, transistor level,
no extraction. IB = 10 µA from an ideal source at every corner in these block benches.

| what | tt | ss_cold | ss_hot | ff_cold | ff_hot | spec | bench |
|---|---|---|---|---|---|---|---|
| OUT step, range A, 1000 e- (mV) | 25.2 | 23.1 | 22.8 | 27.4 | 27.1 | — | csa_step.sp |
| LOOP step, range A (mV) | 30.5 | 28.1 | 28.1 | 32.9 | 32.8 | ~Q/C_F | csa_step.sp |
| OUT step, range B (mV) | 6.38 | 5.76 | 5.70 | 7.06 | 6.98 | — | csa_step.sp |
| step ratio B/A | 0.253 | 0.249 | 0.251 | 0.258 | 0.258 | 0.225–0.275 | csa_step.sp |
| OUT 10–90 % rise, range A (ns; input pulse 1.8 ns) | 1.99 | 1.91 | 2.07 | 1.98 | 2.22 | — | csa_step.sp |
| LOOP DC (V) | 0.731 | 0.511 | 0.568 | 0.908 | 0.973 | — | csa_step.sp |
| OUT DC (V) | 0.404 | 0.162 | 0.259 | 0.582 | 0.682 | — | csa_step.sp |
| amplifier gain A0 = v(loop)/v(in), 10 kHz | 1479 | 1708 | 1411 | 1319 | 842 | ≥300 (≥600 ss_cold) | csa_loop.sp |
| loop unity-gain freq., range A (MHz) | 172 | 191 | 159 | 170 | 134 | — | csa_loop.sp |
| phase margin, range A (deg) | 72.8 | 71.0 | 70.7 | 75.1 | 74.0 | ≥45 (aim 60) | csa_loop.sp |
| loop unity-gain freq., range B (MHz) | 193 | 320 | 193 | 199 | 159 | — | csa_loop.sp |
| phase margin, range B (deg) | 76.9 | 72.0 | 81.3 | 76.7 | 74.5 | ≥45 (aim 60) | csa_loop.sp |
| R_F small-signal at rest (MΩ) | 155 | 745 | 488 | 29.5 | 36.1 | — | csa_rf.sp |
| tau_F = R_F × C_F unit at the corner, at rest (ns) | 800 | 4200 | 2750 | 137 | 169 | ≥100 | csa_rf.sp |
| FB − IN shift carrying 4.8 nA (mV) | 95 | 126 | 142 | 51 | 64 | ≤150 | csa_rf.sp |
| R_F current at FB − IN = 150 mV (nA) | 23.1 | 10.7 | 5.9 | 66.8 | 38.7 | — | csa_rf.sp |
| incremental discharge at 4.8 nA: 1/e of a 200 e- step (ns) | 70 | 85 | 124 | 36 | 56 | — | csa_tauinc.sp |
| the same with the previous fixed-gate R_F (ns) | 27.5 | 28.5 | 36.8 | 19.6 | 25.7 | — | csa_tauinc.sp |
| R_F gate return XRG ∥ XRG2 at rest (MΩ) | 5.1 | 7.8 | 22.7 | 1.4 | 5.2 | — | csa_gate.sp |
| share of FB on R_F's gate, 1 MHz / 100 MHz | 0.77 / 0.94 | 0.87 / 0.95 | 0.94 / 0.95 | 0.33 / 0.93 | 0.74 / 0.94 | — | csa_gate.sp |
| load of the gate network on FB, 100 MHz (fF) | 2.2 | 2.2 | 2.2 | 2.5 | 2.2 | — | csa_gate.sp |
| IN–FB capacitance beyond C_F, range A (fF) | 0.005 | 0.004 | 0.005 | 0.012 | 0.014 | \|·\| ≤ 0.1 | csa_stray.sp |
| range-B IN–FB capacitance / unit | 3.999 | 3.923 | 3.984 | 4.002 | 4.002 | 4 | csa_stray.sp |
| ENC, CSA alone behind an ideal CR-RC (1.6 / 0.9 ns) (e- rms) | 62.8 | 59.3 | 70.3 | 59.7 | 73.1 | channel ≤80 (CSA target ≤55 tt) | csa_noise.sp |
| supply current from VDD, block only (µA) | 187 | 173 | 177 | 198 | 197 | ≤200 at tt | csa_op.sp |

The supply current is the VDD current printed by csa_op.sp minus the bench's 10 µA IB
source. In the channel the bias block delivers 6.3 µA (ss_cold) to 19.4 µA (ff_hot), and
the CSA's currents scale with it. The phase margins come from Tian's method with the loop
broken between LOOP and FB (two excitation copies in one AC run; 50 fF detector on IN,
100 fF on OUT). csa_rf.sp takes R_F's DC I–V, where the gate sits at vgf, so its rows describe
the mean pile-up shift and the discharge at rest. csa_tauinc.sp holds the closed-loop CSA at
the 30 % operating point with a 4.8 nA sink on IN and gives a 200 e- step (32 aC); the decay is
not a single exponential, because the gate's return adds a slower part of small amplitude.
The fast part is set by the share of FB on the gate; at the fast corners the return is short
(1.4 MΩ at ff_cold), so the gate lets go of FB after ~60 ns and the gain is smallest there.

### Channel figures with this CSA (signoff sim, 2026-12-23)

Command: `signoff sim signoff/kabrel.toml frames pulse noise loops startup --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (02:46 UTC), schematic of the four blocks. "before" is
the previous CSA (commit 2d56671) against the same other three blocks, from `signoff sim`
frames and pulse runs (tt, ss_cold, ff_cold, ss_hot frames) and hand runs (ff_hot) of
01:32–01:51 UTC the same day.

| channel figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | before (tt / ss_cold / ss_hot / ff_cold / ff_hot) | row |
|---|---|---|---|---|---|---|---|
| least hit excursion, 28 counted frames (mV) | 174.6 | 154.7 | 147.8 | 187.1 | 170.1 | 166.2 / 132.1 / 131.4 / 194.5 / 172.7 | — |
| CSA pile-up shift, frames bench (mV) | 99.9 | 130.7 | 146.2 | 56.5 | 71.9 | 90.4 / 116.0 / 133.0 / 50.0 / 65.6 | ≤150 |
| latest DOUT fall (ns) | 9.07 | 11.21 | 10.09 | 7.78 | 7.25 | 9.10 / 11.24 / 10.09 / 7.76 / 7.29 | — |
| wrong frames (lead-in wrong) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 (0) | 0 at every corner | 0 |
| range-A shaper peak (mV) | 229.2 | 221.7 | 199.7 | 235.7 | 205.9 | 232.0 / 223.4 / — / 242.5 / 210.2 | ≥180 |
| range ratio B/A | 0.253 | 0.245 | 0.242 | 0.260 | 0.263 | 0.256 / 0.250 / — / 0.260 / 0.265 | 0.225–0.275 |
| recovery, range A / B (ns) | 4.93 / 4.99 | 7.31 / 8.29 | 6.49 / 7.06 | 6.92 / 3.48 | 6.51 / 5.76 | — | ≤10 |
| ENC, range A (e- rms, noise bench) | 59.7 | 53.6 | 59.1 | 62.1 | 72.1 | 58.9 at tt, 70.6 at ff_hot | ≤80 (stretch 60) |
| CSA A0 (loops bench) | 1383 | 1606 | 1247 | 1282 | 730 | — | ≥300 |
| CSA loop f_u A (MHz) / PM (deg) | 165 / 75.0 | 142 / 73.6 | 157 / 72.9 | 182 / 76.6 | 185 / 74.5 | — | PM ≥45 (aim 60) |
| CSA loop f_u B (MHz) / PM (deg) | 191 / 77.7 | 248 / 72.0 | 193 / 82.2 | 221 / 77.3 | 233 / 73.6 | — | PM ≥45 (aim 60) |
| startup: wrong frames | 0 | 0 | 0 | 0 | 0 | — | 0 |
| channel power, frames bench (mW) | 0.665 | 0.352 | 0.571 | 0.937 | 1.437 | 0.665 at tt | ≤1.4 at tt |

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
kit's magicrc and writes `build/layout/kabrel_csa.gds`. The block is 82.2 × 110.8 µm
(9107 µm²). Ports are labelled on Metal4: FB under C_F1 and IN above C_F3 at the C_F row,
LOOP and OUT at the top of their verticals in the gain rows, RANGE, IB, VDD and VSS at the top
edge. The netlist drawn is `ip/kabrel_csa.spice` without its Cw_* wire loads; no device is split.

![kabrel_csa layout](../doc/kabrel_csa_layout.png)

From the bottom up:

- **Feedback network** (its own section of the script). Row F1 holds the NMOS of the range
  switches, the fs and fc holders, the RANGE inverter, R_F's gate return (XRG, XRG2) and the
  replica sinks. Row F2 holds the switch PMOS (on VDD), R_F (XRFD and XRF) and XHLR in an
  n-well on vr, the gate followers XRGF and XRGF2 each in a well on its own source, the R_F
  replica (a second vr well) and the VDD-side bias. XCG stands left of the rows by the FB and vgc verticals, XCC
  over the right end of F1. The rows leave room, so that this part can be redrawn alone.
- **C_F row.** Six cap_cmim units of 1.8 × 1.8 µm at a 3.70 µm pitch: a dummy, C_F1 (FB),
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

`signoff run signoff/kabrel_csa.toml` (kind analog, corners tt, ss_cold and ff_hot), 2026-12-23 03:21 UTC:

| check | result |
|---|---|
| DRC (kit KLayout deck; density and antenna rules not run) | no violation |
| LVS | 50 devices and 8 ports match |
| pex (parasitics "c") | 427 fF of wiring |
| spec step_a (block bench, extracted) | 20.75 mV at ss_cold, 18 to 40 mV |
| verdict | SIGNOFF PASS |

The block bench (`benches/csa_block.sp`) draws 160 aC out of IN in 1.8 ns with 50 fF of
detector on IN, LOOP joined to FB, RANGE at 0, IB 10 µA from a bench source and 250 fF on OUT.

| corner | OUT step, extracted (mV) | schematic without wire loads (mV) |
|---|---|---|
| tt | 22.53 | 25.54 |
| ss_cold | 20.75 | 23.34 |
| ff_hot | 24.22 | 27.62 |

### Extracted wiring

Each node's wiring capacitance to all other nets (extracted netlist), against the estimate that
the netlist carried before.

| node | extracted (fF) | largest parts (fF) | estimate Cw_* (fF) |
|---|---|---|---|
| IN | 7.15 | VSS 2.29, VDD 1.41, fs 1.23, vr 0.78, rm 0.72, FB 0.27 | 3 |
| LOOP | 9.89 | VSS 4.13, VDD 2.11, vc3 1.42, OUT 0.77, x 0.77 | 3 |
| FB | 9.02 | VSS 5.57, vgc 1.19, VDD 0.66, fc 0.37, IN 0.27, fs 0.24 | 2 |
| OUT | 18.04 | VSS 8.49, VDD 4.78, vbf 3.70 | 4 |
| x | 20.25 | VSS 9.32, VDD 7.64, vbn 1.19, vc3 0.95 | 2 |
| fs | 15.09 | VSS 7.05, RANGE 1.25, IN 1.23, fc 1.22, vr 1.11 | – |
| vgc | 11.58 | VSS 4.45, vgf 1.71, FB 1.19 | – |
| rm | 1.78 | IN 0.72, vr 0.58 | – |

- IN–FB is 0.27 fF. About 0.18 fF of it lies between C_F1's own top plate and the margin of
  its bottom plate, and every unit has the same (C_F4's top plate to fs: 0.19 fF), so it
  scales both ranges alike. The wiring adds about 0.08 fF.
- FB–fs is 0.24 fF. In range A fs floats, so this coupling reaches IN through the three spare
  units: with fs's own 15 fF about half of it adds to C_F. On the schematic alone, 0.62 fF
  between FB and fs raised the range ratio at ff_hot from 0.260 to 0.280 (`csa_step.sp`).
- IN–rm (0.72 fF) lies across XRFD's own contacts; rm is a small node (1.8 fF), and its 0.09 fF
  to FB puts about 0.04 fF more between IN and FB.
- `csa_stray.sp` on the extracted netlist gives 0.59–0.62 fF of IN–FB capacitance beyond C_F in
  range A (0.005–0.014 fF on the schematic), and range B 4.12–4.34 units.
- x and OUT carry most of the wiring: the drain strips of M1 and of the follower lie 0.51 and
  0.88 µm from their sources. vgc carries 11.6 fF against the ~3 fF that XCG's division
  (k ~0.92) assumed, so R_F's gate follows FB with k ~0.75.

### Extracted figures

Hand benches in `benches/hand/` on the extracted netlist
(`build/signoff/kabrel_csa/netlists/kabrel_csa.spice`), with the schematic without wire loads in
brackets (ngspice 45, 2026-12-23 03:21 UTC; 50 fF on IN, 100 fF on OUT):

| corner | step A (mV) | B/A | f_u A (MHz) | PM A (°) | f_u B (MHz) | PM B (°) | bench |
|---|---|---|---|---|---|---|---|
| tt | 22.40 (25.26) | 0.263 (0.253) | 159 (189) | 73.2 (70.8) | 192 (202) | 74.1 (76.3) | csa_step, csa_loop |
| ss_cold | 20.65 (23.19) | 0.259 (0.249) | 176 (209) | 71.4 (69.0) | 284 (344) | 66.2 (69.6) | csa_step, csa_loop |
| ff_hot | 24.03 (27.22) | 0.266 (0.256) | 125 (147) | 74.3 (72.1) | 157 (167) | 72.0 (73.7) | csa_step, csa_loop |

The channel's pulse and loops benches with the extracted CSA and the extracted shaper
(`python3 tools/hand_run.py pulse CORNER FOLDER kabrel_csa=EXTRACTED kabrel_shaper=EXTRACTED`),
with `signoff sim signoff/kabrel.toml pulse loops` (schematic CSA without wire loads, extracted
shaper, same day) in brackets:

| corner | peak A (mV) | B/A | settle A (ns) | settle B (ns) | CSA PM A / B (°) |
|---|---|---|---|---|---|
| tt | 199.6 (230.9) | 0.267 (0.250) | 5.33 (5.23) | 5.42 (5.38) | 74.9 / 74.9 (73.7 / 77.3) |
| ss_cold | 192.1 (220.2) | 0.265 (0.241) | 7.88 (7.82) | 8.77 (8.70) | 73.7 / 66.8 (72.3 / 69.9) |
| ss_hot | 173.5 (198.6) | 0.256 (0.240) | 7.03 (6.94) | 7.55 (7.50) | 72.9 / 77.0 (71.5 / 81.9) |
| ff_cold | 206.9 (241.1) | 0.274 (0.256) | 7.40 (7.56) | 3.78 (6.08) | 76.3 / 74.9 (75.4 / 76.7) |
| ff_hot | 182.0 (210.9) | 0.276 (0.259) | 6.98 (7.05) | 6.29 (6.39) | 73.9 / 70.7 (73.0 / 72.9) |

With the drawn CSA, range A loses 13–14 % of its peak, and two locked rows are missed: peak A
(at least 180 mV) at ss_hot (173.5 mV), and the range ratio (at most 0.275) at ff_hot (0.276).
Range A's feedback capacitance is 0.59–0.62 fF above C_F, of which about 0.18 fF is each unit's
own plate fringe, about 0.12 fF comes from FB–fs through fs and about 0.1 fF from the wiring
between IN and FB and from XRFD's contacts; range B's is 4.12–4.34 units. On the schematic at
ff_hot, the wiring between IN and FB moves the block's ratio by +0.003, FB–fs by +0.005 and the
wire loads on LOOP, FB, x, OUT and IN by +0.004. The settling times and the phase margins
hold. The circuit has to count these strays in C_F and in the range-B compensation.

### Netlist edits for the drawn block

- The five Cw_* wire-load capacitors (Cw_in, Cw_loop, Cw_x, Cw_out, Cw_fb) are removed.
- No device is split.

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

## Integration notes

* DC levels: LOOP/FB ≈ IN = 0.73 V at tt, 0.51 V at ss_cold, 0.98 V at ff_hot. OUT =
  0.40 V at tt, 0.16 V at ss_cold, 0.68 V at ff_hot. The shaper's input must be AC coupled.
* Load assumptions: OUT drives a capacitive load only (tested with 100 fF to VSS). LOOP
  must see only the FB connection and its wiring, because every fF there costs about 2 %
  of the range-A loop bandwidth.
  IB must stay below about VDD − 0.2 V at the bias block's output (XMB0 Vgs 0.45–0.50 V).
* Pile-up: with 30 % occupancy the CSA baseline (LOOP/OUT) rises by 51–142 mV (block bench,
  R_F's DC I–V), depending on the corner. On the frames bench's denser counted frames (46 %)
  the mean level is 57–146 mV above rest: with the slower incremental discharge the level takes
  up more of a short excess of hits before R_F's current follows. The shaper sees the level
  only through its slope.
* Layout: XCC's bottom plate goes to VSS and its top plate to fc; the C_F units keep their
  top plates on IN. The bottom-plate parasitics of the C_F units land on FB/LOOP and are
  not in the kit model; keep them and the FB route short. XCG has its top plate on FB and its
  bottom plate on vgc; vgc is a high-impedance node (MΩ) that must be kept short, shielded from
  IN, and free of any other coupling: every 0.1 fF from vgc to IN is 2 % of C_F in range A.

## Open items (this release)

* The closed-loop time constant in range A is 0.83–1.19 ns (block bench), against the
  0.25 ns target and the 0.5 ns floor. The next pole is the fold node X (M1 drain, three
  M2 drains, M3 source, MGB gate, ~75 fF) with M3 at 10 µA: faster loops lose range-A phase
  margin below 60°. The 25 µA follower cost ~15 % of f_u (its gate on LOOP).
* Error-rate margin: the least hit excursion over the 300 margin frames is 149.2 mV at ss_hot
  against a budget of about 155 mV (90 mV + 8.5 mV half hysteresis + 3σ_offset 9.6 mV +
  4σ_noise 47 mV); the Gaussian estimate there is 2.8 ppm with the offset away from VTH. The
  pile-up shift at ss_hot (146 mV on the frames bench, row 150) bounds how slow the
  discharge may be made. Tried and dropped: R_F's well coupled to OUT as well as its gate
  (+5 mV at ss_hot, but a 164 mV shift), and R_F's well on FB (DC shift 165 mV at ss_hot, 0.21 fF
  IN–FB stray). What would widen the window: an IN replica that tracks IN over process
  (vr − IN is 10 mV at ff_cold and 48 mV at ss_hot; a different density moves every corner alike),
  so that R_F's corner spread, now set against tau_F ≥ 100 ns at ff_cold, shrinks.
* At ss_cold the error estimate (578 ppm away, 1.0e4 ppm toward VTH) comes from empty frames
  after a late hit (the shaper's pulse outlasts the frame, review F2), not from the pile-up.
* ENC at ff_hot is 72.1 e- in the channel (70.6 before the R_F gate network; XRFD's gate on IN
  and the network cost about 1 e-; a 0.3 µm / 0.15 µm XRFD cost less but weakened R_F at
  ss_hot to a 150.2 mV shift). Target ≤65, stretch 60. M1 alone is half of the noise power
  there, the booster and its load 18 %, the fold sink 17 %. The booster's level
  (X = Vgs of MGB) does not track the fold sink's Vdsat: at ff_hot M2 is still in triode
  and X's conductance multiplies the booster noise. A booster whose level follows M2
  (a triode replica of M2 in its source, or a level-shifted input) is the next step.
* Channel recovery is 4.9–8.3 ns at every corner and range. The spread of R_F over the
  corners comes from the replica current (it follows IB, 6.3–19.4 µA) and from the IN
  replica's offset.
* A residual slow component remains on OUT (5 % of the step over ~9 ns at ss_cold in the
  channel): the shaper's C1 current through the follower's output resistance (~2.8 kΩ at
  ss_cold). A 30 µA follower gives 7.7 / 8.1 ns recovery at ss_cold, but raised the ff_hot
  range ratio to 0.2755 (row 0.275).
* The fold-sink headroom tracks poorly over the corners (M2 in triode by 57 mV at ff_hot).
* Drawn and extracted (Layout above). With the extracted block range A's peak falls by 13–14 %
  and the range ratio rises by 0.016–0.024 (the strays on C_F and the slower range-A loop):
  peak_a is then missed at ss_hot and range_ratio at ff_hot.
