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
| OUT | out | source-follower output to the shaper input capacitor (~80 fF cmim + wiring; benches use 100 fF) |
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
             |              |  20 uA, filtered  |                    |
             X -------- M3 (NMOS cascode) --- LOOP ---> FB (channel)  MFS (sink, 10 uA)
             |   \         | gate vc3            |
            M2   MGB ---> vc3 (gain boost:       +-- C_F unit 1 --+-- IN
      (sink 112 uA,        holds X ~0.3 V)       +-- TG --fs-- 3 units --+-- IN
       filtered mirror)                          +-- R_F (PMOS, source FB, drain IN)
```

* Folded cascode with PMOS input: M1 (30 µm / 0.13 µm, ~92 µA) works into the fold
  node X; M2 sinks 3 × ~37 µA; M3 carries the 20 µA that M4 supplies; LOOP is the only
  high-impedance node. MGB regulates M3 (gain boost): X is held at MGB's Vgs (0.25–0.33 V).
* Why PMOS input: IN sits at VDD − Vsg(M1) (0.52 V at ss_cold, 0.99 V at ff_hot). LOOP
  rests at IN's level, so the NMOS follower still leaves OUT ≥ 0.17 V at ss_cold. With an
  NMOS input, IN and LOOP would sit near 0.45 V, and no follower of either type fits at
  1.08 V. PMOS flicker noise is also lower.
* Why folded: only M4 has to fit above LOOP, inside Vsg(M1) minus the hit and pile-up
  shift. A telescopic PMOS pair does not fit at ff_hot, where Vsg(M1) is 0.35 V.
* LOOP is the gain node: the follower output sits one Vgs below IN and cannot feed back.
* Range switch: a transmission gate (12 µm N / 24 µm P) joins the three spare units' node
  fs to FB in range B. In range A, fs is held at vr (IN's DC level) by a narrow NMOS,
  so the off switch sees about 0 V and passes no leakage from LOOP.
* R_F: PMOS 0.15 µm / 2 µm in weak inversion. FB is its source when it discharges a hit;
  its well sits on vr, so no junction is drawn between IN and FB. Its gate vgf comes
  from a 267× wider replica (XRFR, ~60 nA). The replica's source is vr, the output of an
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
| OUT step, range A, 1000 e- (mV) | 24.9 | 22.9 | 22.4 | 27.1 | 26.5 | — | csa_step.sp |
| LOOP step, range A (mV) | 29.8 | 27.5 | 27.5 | 32.1 | 31.9 | ~Q/C_F | csa_step.sp |
| OUT step, range B (mV) | 6.46 | 5.89 | 5.77 | 7.18 | 7.05 | — | csa_step.sp |
| step ratio B/A | 0.259 | 0.257 | 0.257 | 0.265 | 0.266 | 0.225–0.275 | csa_step.sp |
| OUT 10–90 % rise, range A (ns; input pulse 1.8 ns) | 2.42 | 2.40 | 2.59 | 2.25 | 2.71 | — | csa_step.sp |
| LOOP DC (V) | 0.741 | 0.518 | 0.578 | 0.918 | 0.989 | — | csa_step.sp |
| OUT DC (V) | 0.412 | 0.168 | 0.267 | 0.590 | 0.695 | — | csa_step.sp |
| amplifier gain A0 = v(loop)/v(in), 10 kHz | 785 | 1023 | 832 | 647 | 371 | ≥300 (≥600 ss_cold) | csa_loop.sp |
| loop unity-gain freq., range A (MHz) | 161 | 180 | 148 | 157 | 111 | — | csa_loop.sp |
| closed-loop time constant, range A = 1/(2π f_u) (ns) | 0.99 | 0.89 | 1.08 | 1.01 | 1.43 | ≤0.25 | csa_loop.sp |
| phase margin, range A (deg) | 77.3 | 76.1 | 75.0 | 79.0 | 77.6 | ≥45 (aim 60) | csa_loop.sp |
| loop unity-gain freq., range B (MHz) | 334 | 393 | 310 | 331 | 233 | — | csa_loop.sp |
| phase margin, range B (deg) | 61.6 | 51.0 | 54.8 | 65.6 | 61.2 | ≥45 (aim 60) | csa_loop.sp |
| R_F small-signal at rest (MΩ) | 179 | 1112 | 680 | 21.5 | 28.2 | — | csa_rf.sp |
| tau_F = R_F × C_F unit at the corner (ns) | 924 | 6263 | 3832 | 100.4 | 131.6 | ≥100 | csa_rf.sp |
| FB − IN shift carrying 4.8 nA (mV) | 99 | 136 | 156 | 45 | 58 | ≤150 | csa_rf.sp |
| R_F current at FB − IN = 150 mV (nA) | 19.9 | 7.6 | 4.1 | 72.8 | 41.1 | — | csa_rf.sp |
| IN–FB capacitance beyond C_F, range A (fF) | −0.007 | 0.001 | 0.001 | −0.060 | −0.050 | \|·\| ≤ 0.1 | csa_stray.sp |
| range-B IN–FB capacitance / unit | 3.998 | 3.981 | 3.995 | 3.987 | 3.989 | 4 | csa_stray.sp |
| ENC, CSA alone behind an ideal CR-RC (1.6 / 0.9 ns) (e- rms) | 66.9 | 62.7 | 76.0 | 63.7 | 87.1 | channel ≤80 (CSA target ≤55 tt) | csa_noise.sp |
| supply current from VDD, block only (µA) | 155 | 149 | 149 | 161 | 153 | ≤200 at tt | csa_op.sp |

R_F I-V (csa_rf.sp, `.dc` of FB − IN with IN held at the CSA's own operating point;
current from FB to IN in nA). The expansive shape is intended: conduction grows with the
pile-up shift, so the mean signal current is carried with a bounded baseline shift.

| FB − IN (mV) | 0 | 25 | 50 | 100 | 150 | 200 |
|---|---|---|---|---|---|---|
| tt | −0.002 | 0.22 | 0.78 | 4.9 | 19.9 | 54.8 |
| ss_cold | −0.001 | 0.037 | 0.145 | 1.25 | 7.6 | 29.4 |
| ss_hot | −0.063 | −0.009 | 0.105 | 0.88 | 4.1 | 14.3 |
| ff_cold | 0.004 | 1.82 | 5.9 | 26.8 | 72.8 | 150 |
| ff_hot | −0.025 | 1.23 | 3.7 | 15.2 | 41.1 | 86.6 |

(The tens of pA at 0 mV at 85 °C are junction and gate leakage at IN, not R_F current.)

The phase margins come from Tian's method with the loop broken between LOOP and FB
(two excitation copies in one AC run; 50 fF detector on IN, 100 fF on OUT). The supply
current is the VDD current printed by csa_op.sp minus the bench's 10 µA IB source.

### Operating point at ss_cold (1.08 V, 0 °C, wcs), at rest, range A

Command: `sed s/corner_tt/corner_ss_cold/ benches/hand/csa_op.sp > op_ss_cold.sp; ngspice -b op_ss_cold.sp`.
margin = |Vds| − Vdsat (the model's vdss). Nodes: IN 0.524, LOOP 0.518, OUT 0.168,
X 0.309, vr 0.563, vgf (R_F gate) 0.259, vc3 0.782 V.

| device | role | Vgs (V) | Vds (V) | Vdsat (V) | margin (V) | Id (µA) | gm (µS) |
|---|---|---|---|---|---|---|---|
| XM1 | input PMOS | 0.556 | 0.771 | 0.138 | 0.633 | 91.6 | 1551 |
| XM2a/b/c | fold sink (each) | 0.504 | 0.309 | 0.186 | 0.122 | 37.2 | 368 |
| XM3 | cascode | 0.473 | 0.209 | 0.141 | 0.068 | 20.0 | 298 |
| XM4 | PMOS load | 0.568 | 0.562 | 0.170 | 0.392 | 20.0 | 218 |
| XMGB | cascode booster | 0.309 | 0.782 | 0.104 | 0.678 | 9.78 | 262 |
| XMPC | booster load | 0.568 | 0.298 | 0.170 | 0.128 | 9.78 | 106 |
| XMF | follower | 0.350 | 0.912 | 0.105 | 0.807 | 9.00 | 221 |
| XMFS | follower sink | 0.276 | 0.168 | 0.105 | 0.063 | 9.00 | 251 |
| XMB0 | IB diode | 0.504 | 0.504 | 0.186 | 0.317 | 10.0 | 96 |
| XMB1 | mirror to PMOS diode | 0.504 | 0.512 | 0.186 | 0.326 | 10.0 | 97 |
| XMPB | PMOS diode | 0.568 | 0.568 | 0.170 | 0.397 | 10.0 | 109 |
| XMPW | to weak diode | 0.568 | 0.804 | 0.170 | 0.633 | 5.07 | 55 |
| XMBW | weak NMOS diode | 0.276 | 0.276 | 0.105 | 0.172 | 5.07 | 139 |
| XM1R | IN replica diode | 0.517 | 0.517 | 0.122 | 0.395 | 3.31 | 75 |
| XM1RS | IN replica sink | 0.276 | 0.563 | 0.105 | 0.458 | 3.25 | 86 |
| XRFR | R_F replica diode | 0.304 | 0.304 | 0.093 | 0.211 | 0.057 | 2.0 |
| XRFS | R_F replica sink | 0.276 | 0.259 | 0.105 | 0.155 | 0.057 | 1.5 |
| XRF | R_F (resistor, Vds ≈ 0 by design) | 0.264 | 0.006 | — | — | 0 | — |
| XSWN/XSWP, XHLD, XINP/XINN | switches, inverter | — | — | — | — | 0 | — |

With the 4.8 nA pile-up current drawn from IN (`.param ipile=4.8n`), LOOP moves to 0.660 V
(+142 mV). The margins then are M4 0.250, M3 0.214 and MFS 0.183 V. A hit adds about
30 mV on LOOP, which takes M4 to about 0.22 V and only widens the others. At rest the
smallest margin is 63 mV (MFS), so every device keeps more than 50 mV at ss_cold.
Outside ss_cold, the fold sink M2 is the tight device, because the booster's Vgs falls
with temperature and process faster than M2's Vdsat. Its margin is 46 mV at tt, 9 mV at
ss_hot and 41 mV at ff_cold. At ff_hot it is in triode by 70 mV (X = 0.165 V), and A0
there is still 371.

## Integration notes

* DC levels: LOOP/FB ≈ IN = 0.74 V at tt, 0.52 V at ss_cold, 0.99 V at ff_hot. OUT =
  0.41 V at tt, 0.17 V at ss_cold, 0.70 V at ff_hot. The shaper's input must be AC coupled.
* Load assumptions: OUT drives a capacitive load only (tested with 100 fF to VSS). LOOP
  must see only the FB connection and its wiring, because every fF there slows the loop.
  IB must stay below about VDD − 0.2 V at the bias block's output (XMB0 Vgs 0.45–0.50 V).
* Pile-up: with 30 % occupancy the CSA baseline (LOOP/OUT) rises by 45–156 mV, depending
  on the corner. The shaper sees this shift only as a slow step.

* Channel check with the current shaper netlist (CSA + kabrel_shaper, 1000 e-, run-folder
  deck, not a project bench). The range-A shaper peak is 170 mV at tt, 187 mV at ss_cold
  and 123 mV at ff_hot. The shaper ratio B/A is 0.284, 0.274 and 0.318 at the same
  corners, although the CSA step ratio is 0.259–0.266. The slower range-A CSA rise costs
  more ballistic deficit in the short shaper. Until the range-A loop is faster, the
  channel's peak_a and range_ratio rows fail at tt and ff corners.

## Open items (this release)

* The closed-loop time constant in range A is 0.9–1.4 ns, against the 0.25 ns target.
  This is the main miss: through the shaper it lowers peak_a and raises range_ratio.
  IN carries about 140 fF (50 fF detector, 15 fF spare C_F units held in range A, about
  45 fF of M1 gate and overlap, wiring), so the range-A feedback factor is only 0.035.
  LOOP carries about 40 fF of device drain and overlap capacitance. The OUT rise is
  2.3–2.7 ns for the 1.8 ns input pulse. The range switch (36 µm of devices on FB) adds
  to LOOP as well. A fourth fold-sink unit (M1 at 130 µA) gives 1.2× the speed, but it
  costs the ss_cold headroom of M3 and of the follower sink (26–29 mV), so it was not
  taken. The next step is to take the spare units' switch off LOOP, or to trade M1 width
  for speed.
* ENC of the CSA alone is 63–87 e- (ideal CR-RC weighting), against the ≤55 e- tt target.
  M1 alone accounts for ~50 e-. The rest comes from the fold sink M2, the load M4 and the
  booster pair MGB/MPC.
* Range-B phase margin is 51 deg at ss_cold and 55 deg at ss_hot, against the 60 deg aim
  (the locked row of 45 deg is met).
* The pile-up shift at ss_hot is 156 mV, 6 mV over the 150 mV target. The headroom
  there is still met (M4 keeps more than 0.1 V). tau_F at ff_cold is 100.4 ns, just at
  its limit. Both ends come from the IN replica: its offset from IN varies from −5 to
  +40 mV over the corners.
* The fold-sink headroom tracks poorly over the corners (see above). The fix is to
  level-shift the booster input or give M2 a lower Vdsat, at some noise cost.
* Not yet drawn or extracted.
