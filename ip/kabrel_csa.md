# kabrel_csa — charge-sensitive amplifier

First stage of the kabrel readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It integrates the charge that a pixel hit pulls out of IN on a switchable feedback
capacitor C_F. The channel collects electrons, so a hit makes LOOP, FB and OUT rise by
Q/C_F (about 31 mV for 1000 e- in range A). A long PMOS R_F discharges C_F.

Netlist: `ip/kabrel_csa.spice` (hand-written SPICE, kit devices only).

## Ports

```
.subckt kabrel_csa IN OUT LOOP FB RANGE IB VDD VSS
```

| pin | dir | function |
|---|---|---|
| IN | in | detector node (50 fF pixel + hit current); DC level VDD − Vsg(M1) |
| OUT | out | source-follower output to the shaper input capacitor (23 cmim units, ~120 fF, + wiring; CSA benches use 100 fF) |
| LOOP | out | gain node that drives the feedback; the channel ties LOOP to FB |
| FB | in | return of C_F and R_F |
| RANGE | in | static logic: 0 = range A (C_F = 1 unit, 5.15 fF), 1 = range B (4 units); 0/VDD levels; the inverter is inside the block |
| IB | in | 10 µA bias current sourced by kabrel_bias; ends in an NMOS diode here |
| VDD, VSS | | supply |

## Topology

```
            VDD            VDD                VDD
             |              |                  |
  IN --> gate M1 (PMOS)  M4 (PMOS load,     MF (NMOS follower) --> OUT
             |              |  10 uA, filtered  |                    |
             X -------- M3 (NMOS cascode) --- LOOP ---> FB (channel)  MFS (sink, 10 uA)
             |   \         | gate vc3            |
            M2   MGB ---> vc3 (gain boost:       +-- C_F unit 1 --+-- IN
      (sink 112 uA,        holds X ~0.3 V)       +-- TG 3u/6u --fs-- 3 units --+-- IN
       filtered mirror)                          +-- TG 4u/8u --fc-- XCC ~78 fF -- VSS  (range B only)
                                                 +-- R_F (PMOS, source FB, drain IN)
```

* Folded cascode with PMOS input: M1 (30 µm / 0.13 µm, ~101 µA) works into the fold
  node X; M2 sinks 3 × ~37 µA; M3 carries the 10 µA that M4 supplies; LOOP is the only
  high-impedance node. MGB regulates M3 (gain boost): X is held at MGB's Vgs (0.19–0.33 V).
* Speed budget of the range-A loop: f_u ≈ β·gm1 / (2π·C_LOOP), β = C_F / C_IN. IN carries
  about 100 fF (50 fF detector, ~33 fF M1 gate and overlap, ~5 fF of the spare units
  through their floating node, C_F, wiring), LOOP about 35 fF. Each fF on LOOP costs
  about 2 % of f_u, each fF on IN about 1 %. Hence: the load M4 runs at 10 µA (half the
  drain capacitance, and M1 gets the 10 µA), the range switch is small, M3 is 4 µm / 0.3 µm,
  and the range-B compensation capacitor is switched on only in range B.
* Why PMOS input: IN sits at VDD − Vsg(M1) (0.52 V at ss_cold, 0.97 V at ff_hot). LOOP
  rests at IN's level, so the NMOS follower still leaves OUT ≥ 0.16 V at ss_cold. With an
  NMOS input, IN and LOOP would sit near 0.45 V, and no follower of either type fits at
  1.08 V. PMOS flicker noise is also lower.
* Why folded: only M4 has to fit above LOOP, inside Vsg(M1) minus the hit and pile-up
  shift. A telescopic PMOS pair does not fit at ff_hot, where Vsg(M1) is 0.35 V.
* LOOP is the gain node: the follower output sits one Vgs below IN and cannot feed back.
* Range switch: a transmission gate (3 µm N / 6 µm P) joins the three spare units' node
  fs to FB in range B. In range A, fs is held at vr (IN's DC level) by a narrow NMOS,
  so the off switch sees about 0 V and passes no leakage from LOOP; the narrow holder
  leaves fs floating at signal frequencies, so the spare units add only ~5 fF to IN.
* Range-B compensation: range B has a 4× larger feedback factor, so its loop would cross
  at ~480 MHz with 45° margin once the switch is small. A second small TG (4 µm / 8 µm)
  puts XCC (~78 fF cmim, node fc) on FB in range B only; the TG's on-resistance and XCC
  form a lead-lag load. Range B then crosses at 250–300 MHz with 65–72° margin, and its
  ballistic deficit matches range A's, which brings the channel's range ratio to ~0.25.
  In range A, fc is held at vr like fs. XCC must not sit on fs: there it shunts the spare
  units' feedback through the switch resistance and raised the channel ratio to 0.32.
* R_F: PMOS 0.2 µm / 2 µm in weak inversion. FB is its source when it discharges a hit;
  its well sits on vr, so no junction is drawn between IN and FB. Its gate vgf comes
  from a 200× wider replica (XRFR, ~60 nA). The replica's source is vr, the output of an
  IN replica (XM1R, a diode at 1/3 of M1's density, so that it offsets M1's DIBL).
* Bias: all currents come from IB (NMOS diode XMB0). The M2 and M4 gates are fed through
  rhigh + cmim filters (~400 kΩ / 210 fF, ~2 MHz), because the diodes' noise would
  otherwise enter X multiplied by the 12:1 mirror. A second diode in weak inversion (XMBW)
  biases the follower sink and the replica sinks with a low Vdsat.
* Wire loads: Cw_in 3 fF, Cw_loop 3 fF, Cw_x 2 fF, Cw_out 4 fF, Cw_fb 2 fF (estimates).

The reason for each device's size is given in the comment beside it in the netlist.

## Figures

Hand benches in `benches/hand/`; run folder `/tmp/kabrel_run_csa` with the kit `spiceinit`
copied to `.spiceinit` (num_threads=1). Each bench includes `corner_tt.inc`; the other
corners are run with `sed "s/corner_tt.inc/corner_<c>.inc/" csa_<b>.sp > <b>_<c>.sp;
ngspice -b <b>_<c>.sp`. Date of all runs: 2026-12-22, ngspice 45, transistor level, no
extraction.

| what | tt | ss_cold | ss_hot | ff_cold | ff_hot | spec | bench |
|---|---|---|---|---|---|---|---|
| OUT step, range A, 1000 e- (mV) | 25.9 | 23.6 | 23.1 | 28.7 | 28.3 | — | csa_step.sp |
| LOOP step, range A (mV) | 31.2 | 28.6 | 28.7 | 34.3 | 34.3 | ~Q/C_F | csa_step.sp |
| OUT step, range B (mV) | 6.51 | 5.91 | 5.79 | 7.28 | 7.14 | — | csa_step.sp |
| step ratio B/A | 0.252 | 0.251 | 0.251 | 0.253 | 0.253 | 0.225–0.275 | csa_step.sp |
| OUT 10–90 % rise, range A (ns; input pulse 1.8 ns) | 2.04 | 2.06 | 2.20 | 1.94 | 2.21 | — | csa_step.sp |
| LOOP DC (V) | 0.732 | 0.512 | 0.570 | 0.909 | 0.976 | — | csa_step.sp |
| OUT DC (V) | 0.405 | 0.163 | 0.260 | 0.583 | 0.684 | — | csa_step.sp |
| amplifier gain A0 = v(loop)/v(in), 10 kHz | 1479 | 1752 | 1406 | 1315 | 786 | ≥300 (≥600 ss_cold) | csa_loop.sp |
| loop unity-gain freq., range A (MHz) | 211 | 233 | 193 | 210 | 157 | — | csa_loop.sp |
| closed-loop time constant, range A = 1/(2π f_u) (ns) | 0.75 | 0.68 | 0.82 | 0.76 | 1.01 | ≤0.25 (≤0.5) | csa_loop.sp |
| phase margin, range A (deg) | 69.0 | 67.9 | 67.3 | 70.8 | 69.5 | ≥45 (aim 60) | csa_loop.sp |
| loop unity-gain freq., range B (MHz) | 257 | 349 | 244 | 266 | 202 | — | csa_loop.sp |
| phase margin, range B (deg) | 69.0 | 64.9 | 69.5 | 70.1 | 66.6 | ≥45 (aim 60) | csa_loop.sp |
| R_F small-signal at rest (MΩ) | 157 | 771 | 510 | 26.6 | 34.2 | — | csa_rf.sp |
| tau_F = R_F × C_F unit at the corner (ns) | 807 | 4342 | 2872 | 124 | 159 | ≥100 | csa_rf.sp |
| FB − IN shift carrying 4.8 nA (mV) | 94 | 126 | 144 | 48 | 62 | ≤150 | csa_rf.sp |
| R_F current at FB − IN = 150 mV (nA) | 24.0 | 10.7 | 5.7 | 76.6 | 41.9 | — | csa_rf.sp |
| IN–FB capacitance beyond C_F, range A (fF) | −0.010 | −0.001 | −0.002 | −0.056 | −0.045 | \|·\| ≤ 0.1 | csa_stray.sp |
| range-B IN–FB capacitance / unit | 3.997 | 3.920 | 3.983 | 3.987 | 3.990 | 4 | csa_stray.sp |
| ENC, CSA alone behind an ideal CR-RC (1.6 / 0.9 ns) (e- rms) | 64.9 | 61.4 | 73.5 | 61.2 | 78.9 | channel ≤80 (CSA target ≤55 tt) | csa_noise.sp |
| supply current from VDD, block only (µA) | 156 | 150 | 150 | 162 | 157 | ≤200 at tt | csa_op.sp |

R_F I-V (csa_rf.sp, `.dc` of FB − IN with IN held at the CSA's own operating point;
current from FB to IN in nA). The expansive shape is intended: conduction grows with the
pile-up shift, so the mean signal current is carried with a bounded baseline shift.

| FB − IN (mV) | 0 | 25 | 50 | 100 | 150 | 200 |
|---|---|---|---|---|---|---|
| tt | −0.001 | 0.25 | 0.90 | 5.8 | 24.0 | 67.5 |
| ss_cold | −0.001 | 0.055 | 0.21 | 1.8 | 10.7 | 40.2 |
| ss_hot | −0.037 | 0.035 | 0.19 | 1.27 | 5.7 | 19.9 |
| ff_cold | 0.002 | 1.51 | 5.1 | 25.9 | 76.6 | 167 |
| ff_hot | −0.018 | 1.04 | 3.2 | 14.3 | 41.9 | 94.3 |

(The tens of pA at 0 mV at 85 °C are junction and gate leakage at IN, not R_F current.)

The phase margins come from Tian's method with the loop broken between LOOP and FB
(two excitation copies in one AC run; 50 fF detector on IN, 100 fF on OUT). The supply
current is the VDD current printed by csa_op.sp minus the bench's 10 µA IB source.

### Channel figures with this CSA (hand runs, 2026-12-22)

Command: `python3 tools/hand_run.py pulse <corner> <folder>` (and `loops`, `noise`, `frames`),
with the live ip/ files of all four blocks at 22:45. The "previous CSA" column is the
round-1 CSA netlist run against the same shaper, discriminator and bias files, so the
difference is the CSA's alone.

| channel figure | tt | ss_cold | ff_hot | previous CSA (tt / ss_cold / ff_hot) | row |
|---|---|---|---|---|---|
| range-A shaper peak (mV) | 237.9 | 222.4 | 225.0 | 220.4 / 209.0 / 201.6 | ≥180 |
| range-B shaper peak (mV) | 60.3 | 55.1 | 58.6 | — | — |
| range ratio B/A | 0.253 | 0.248 | 0.260 | 0.275 / 0.271 / 0.293 | 0.225–0.275 |
| recovery, range A (ns) | 6.36 | 9.83 | 8.87 | 6.45 / 9.94 / 9.77 | ≤10 |
| recovery, range B (ns) | 6.65 | 10.46 | 3.99 | 6.67 / 10.34 / 3.99 | ≤10 |
| CSA step at OUT, range A (mV) | 25.9 | 23.3 | 27.9 | 24.8 / 22.4 / 26.2 | — |
| CSA A0 (loops bench) | 1383 | 1615 | 676 | 737 / 860 / 334 | ≥300 (aim ≥600 ss_cold) |
| CSA loop f_u, range A (MHz) / PM (deg) | 210 / 71.1 | 177 / 69.7 | 222 / 70.1 | 159 / 78.9 ; 135 / 77.9 ; 158 / 78.0 | PM ≥45 (aim 60) |
| CSA loop f_u, range B (MHz) / PM (deg) | 257 / 69.9 | 269 / 65.1 | 295 / 64.9 | 335 / 62.5 ; 295 / 53.3 ; 339 / 59.4 | PM ≥45 (aim 60) |
| ENC, range A (e- rms, noise bench) | 58.6 | — | — | 61.0 | ≤80 (stretch 60) |

Also at ss_hot / ff_cold: range-A peak 202 / 257 mV, ratio 0.245 / 0.254 (pulse bench,
22:44). Frames bench (30 % occupancy): no wrong frame at tt and ff_hot; at ss_cold one
wrong frame and 4 wrong lead-in frames, the same count as with the previous CSA (the
CSA's pile-up shift there is 114 mV against 125 mV before).

### Operating point at ss_cold (1.08 V, 0 °C, wcs), at rest, range A

Command: `sed s/corner_tt/corner_ss_cold/ benches/hand/csa_op.sp > op_ss_cold.sp; ngspice -b op_ss_cold.sp`.
margin = |Vds| − Vdsat (the model's vdss). Nodes: IN 0.516, LOOP 0.512, OUT 0.163,
X 0.326, vr 0.563, vgf (R_F gate) 0.259, vc3 0.799 V.

| device | role | Vgs (V) | Vds (V) | Vdsat (V) | margin (V) | Id (µA) | gm (µS) |
|---|---|---|---|---|---|---|---|
| XM1 | input PMOS | 0.564 | 0.754 | 0.141 | 0.613 | 102.4 | 1662 |
| XM2a/b/c | fold sink (each) | 0.504 | 0.326 | 0.186 | 0.140 | 37.5 | 369 |
| XM3 | cascode | 0.473 | 0.186 | 0.122 | 0.064 | 10.0 | 195 |
| XM4 | PMOS load | 0.568 | 0.568 | 0.170 | 0.398 | 10.0 | 109 |
| XMGB | cascode booster | 0.326 | 0.799 | 0.105 | 0.694 | 9.75 | 244 |
| XMPC | booster load | 0.568 | 0.281 | 0.170 | 0.110 | 9.75 | 106 |
| XMF | follower | 0.349 | 0.917 | 0.105 | 0.812 | 8.94 | 220 |
| XMFS | follower sink | 0.276 | 0.163 | 0.105 | 0.058 | 8.94 | 249 |
| XMB0 | IB diode | 0.504 | 0.504 | 0.186 | 0.317 | 10.0 | 96 |
| XMB1 | mirror to PMOS diode | 0.504 | 0.512 | 0.186 | 0.326 | 10.0 | 97 |
| XMPB | PMOS diode | 0.568 | 0.568 | 0.170 | 0.397 | 10.0 | 109 |
| XMPW | to weak diode | 0.568 | 0.804 | 0.170 | 0.633 | 5.07 | 55 |
| XMBW | weak NMOS diode | 0.276 | 0.276 | 0.105 | 0.172 | 5.07 | 139 |
| XM1R | IN replica diode | 0.517 | 0.517 | 0.122 | 0.395 | 3.31 | 75 |
| XM1RS | IN replica sink | 0.276 | 0.563 | 0.105 | 0.458 | 3.25 | 86 |
| XRFR | R_F replica diode | 0.304 | 0.304 | 0.093 | 0.211 | 0.057 | 2.0 |
| XRFS | R_F replica sink | 0.276 | 0.259 | 0.105 | 0.155 | 0.057 | 1.5 |
| XRF | R_F (resistor, Vds ≈ 0 by design) | 0.257 | 0.004 | — | — | 0 | — |
| XSWN/XSWP, XSCN/XSCP, XHLD, XCHL, XINP/XINN | switches, inverter | — | — | — | — | 0 | — |

With the 4.8 nA pile-up current drawn from IN (`.param ipile=4.8n`), LOOP moves to 0.642 V
(+130 mV). The margins then are M4 0.267, M3 0.198 and MFS 0.168 V. A hit adds about
30 mV on LOOP, which takes M4 to about 0.24 V and only widens the others. At rest the
smallest margin is 58 mV (MFS), then 64 mV (M3), so every device keeps more than 50 mV
at ss_cold. Outside ss_cold, the fold sink M2 is the tight device, because the booster's
Vgs falls with temperature and process faster than M2's Vdsat. Its margin is 64 mV at
tt, 30 mV at ss_hot and 59 mV at ff_cold. At ff_hot it is in triode by 49 mV
(X = 0.19 V), and A0 there is still 786.

## Integration notes

* DC levels: LOOP/FB ≈ IN = 0.73 V at tt, 0.51 V at ss_cold, 0.98 V at ff_hot. OUT =
  0.40 V at tt, 0.16 V at ss_cold, 0.68 V at ff_hot. The shaper's input must be AC coupled.
* Load assumptions: OUT drives a capacitive load only (tested with 100 fF to VSS). LOOP
  must see only the FB connection and its wiring, because every fF there costs about 2 %
  of the range-A loop bandwidth.
  IB must stay below about VDD − 0.2 V at the bias block's output (XMB0 Vgs 0.45–0.50 V).
* Pile-up: with 30 % occupancy the CSA baseline (LOOP/OUT) rises by 48–144 mV, depending
  on the corner. The shaper sees this shift only as a slow step.
* Layout: XCC's bottom plate goes to VSS and its top plate to fc; the C_F units keep their
  top plates on IN. The bottom-plate parasitics of the C_F units land on FB/LOOP and are
  not in the kit model; keep them and the FB route short.

## Open items (this release)

* The closed-loop time constant in range A is 0.68–1.0 ns (block bench; 0.72–0.9 ns in
  the channel loops bench), against the 0.25 ns target and the 0.5 ns floor. The next
  pole is the fold node X (M1 drain, three M2 drains, M3 source, MGB gate, ~70 fF)
  with M3 at 10 µA: faster loops lose range-A phase margin below 60°. A fourth fold-sink
  unit (M1 at ~140 µA) gave +12 % speed but costs the ss_cold headroom of M3 and MFS.
  Further steps: a smaller booster input (level-shifted), or M1's current raised together
  with a lower-Vt follower level.
* ENC of the CSA alone is 61–79 e- (ideal CR-RC weighting), against the ≤55 e- tt target;
  the channel noise bench gives 58.6 e- at tt. M1 alone accounts for ~50 e-.
* Range-B recovery at ss_cold is 10.5 ns in the channel (row ≤10 ns); it was 10.3 ns with
  the previous CSA. The range-B compensation (XCC) adds ~0.1 ns; a 57 fF XCC gives
  ~0.1 ns less but a range ratio ~0.01 higher.
* The channel range ratio at ff_hot is 0.260 (target 0.25 ± 0.015 met, row met).
* The fold-sink headroom tracks poorly over the corners (M2 in triode by 49 mV at ff_hot).
  The fix is to level-shift the booster input or give M2 a lower Vdsat, at some noise cost.
* Not yet drawn or extracted.
