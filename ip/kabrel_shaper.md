# kabrel_shaper — active band-pass shaper

Second stage of the kabrel charge readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It takes the CSA output step (+Q/C_F, about +25 mV for 1000 e⁻ in range A), removes the CSA's DC
level and slow tail, and gives the discriminator a negative pulse below VREF. In the channel, with
the present CSA and discriminator, a 1000 e⁻ range-A hit gives 234 mV at tt, peaking 4.6 ns after
the hit starts and back within ±5 % of the peak 5.9 ns later. It is sized for 15–20 fF of
discriminator input on OUT and keeps about 5 % overshoot with 40 fF. Netlist: `kabrel_shaper.spice` (hand-written SPICE, kit devices only).

## Ports (fixed order)

`.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS`

| Pin | Dir | Description |
|---|---|---|
| IN | in | CSA follower output. DC level anywhere in 0.2–0.9 V; it reaches the OTA only through C1 |
| OUT | out | Shaper output. Rests at VREF (+ offset); a hit drives it down. Load: discriminator input, 15–40 fF |
| FB | in | Return of the feedback network (C2 ∥ R2 to the summing node). The channel joins OUT to FB |
| VREF | in | Baseline reference, 0.70 V (1 kΩ source). Drives a gate only, so it takes no DC current |
| IB | in | 10 µA sourced by kabrel_bias. It ends in an NMOS diode (about 0.34 V at tt) |
| VDD, VSS | supply | 1.2 V nominal |

## Topology

- **Band-pass.** C1 is 34 equal cap_cmim units (1.8 × 1.8 µm, 5.15 fF each, separate instances).
  It runs from IN to the OTA's − input. C2 is one unit of the same cap, in parallel with R2 (rhigh,
  w 0.5 µm, l 75 µm, about 220 kΩ), from FB to the same node. The + input is at VREF. Only C1
  connects IN to the OTA, and there is no pole-zero network. The CSA's DC level and drift therefore
  never reach the baseline, which is VREF plus the OTA offset.
- **OTA.** NMOS-input folded cascode with a single-ended output through a low-voltage cascode NMOS
  mirror. OUT is the only high-impedance node.
  - Tail: 16 units, 160 µA at tt.
  - Input pair: XM1 and XM2, separate instances, to be drawn common-centroid. They run in weak
    inversion at 80 µA each, with gm/Id of about 21 (gm about 1.7 mS).
  - PMOS fold sources: 9 units, 105 µA each. PMOS and NMOS cascodes carry about 25 µA.
  - The cascode gates come from stacks of a replica diode and a triode replica (XMPCB/XMPCT,
    XMNCB/XMNCT). These keep the headroom split across the corners.
  - All bias currents are mirrored from IB. The beta multiplier sets IB to n·U_T·ln K/R_rhigh, so
    the pair's gm follows 1/R, the same law as R2.
- **Damping network.** Rd (rhigh, w 0.5 µm, l 16 µm, about 48 kΩ) in series with Cd (cap_cmim
  20 × 20 µm, about 0.63 pF) from OUT to VSS. Cd blocks DC, so no current flows at rest. Inside the pulse band Rd
  loads the OTA output to an in-band gain gm·Rd of about 85 (see the sizing reasons below). Rd is
  rhigh, so gm·Rd does not change across the corners.
- **Wire loads.** Estimated wire loads Cw_* are on inm, IN, FB, OUT, nd, xa, xb and ta. They
  total 39 fF and come out once the block is drawn (Cw_in 18 fF: C1's bottom plate, about 10 % of
  175 fF, loads the CSA output).

Transfer function, including the loss:

H(s) ≈ −(C1/C2)·sτ_HP / (1 + sτ_HP(1 + N/A) + s²Nτ_HP/ω_u)

where:
- τ_HP = R2·C2 ≈ 1.15 ns (about 1.5 ns at ss_cold, 0.75 ns at ff_hot);
- N ≈ 42 is the noise gain, set by C1, C2, the pair's Cgg of about 28 fF and the wiring;
- ω_u = gm/C_OUT is the OTA's GBW with the load on OUT (discriminator, wiring, C2);
- A = gm·Rd.

## Sizing reasons

- **Recovery.** Without the damping network (A ≈ 300) the two poles are complex, with
  ζ ≈ ½·√(ω_c·τ_HP) ≈ 0.55. That shows as 8–15 % overshoot and recovery times of 9–13 ns
  (docs/failures-shaper.txt). With the loss, ζ ≈ ½·(1 + N/A)·√(gm·τ_HP/(N·C_OUT)): the damping
  falls as 1/√C_OUT, so the discriminator's input sets how much loss is needed.
- **Load range 15–40 fF.** Rd is chosen so that 40 fF on OUT gives about 5 % overshoot at tt with
  the present CSA while 15 fF keeps the tail short. Less loss (Rd l 19–20 µm) overshoots 6–6.5 %
  with 40 fF; more loss (l 11–14 µm) costs 7–10 % of the peak and stretches the tail to about
  τ_HP·(1 + N/A). The tail current went 120 → 160 µA for the same
  reason: ζ grows as √gm, and gm sets how far OUT can be loaded.
- **Pulse gain.** The CSA's range-A rise (a closed-loop pole near 1 ns in the first cut) costs
  ballistic deficit against τ_HP. C1/C2 = 34 gives a pulse gain of 9.0 on the present CSA at tt
  (10.9 on the bench's 0.25 ns CSA model), and still 8.4 on the first-cut CSA (2.9 ns rise).
- **Why τ_HP ≈ 1.15 ns and rhigh.** rhigh spreads ±25 % by corner and has a −2300 ppm/K TC, so
  τ_HP is about 1.33× at ss_cold and 0.65× at ff_hot. R2 l 75 µm with C1/C2 = 34 settles 0.5–0.6 ns
  sooner than l 85 µm with C1/C2 = 32 at tt, ss_cold, ss_hot and ff_cold for 2–3 % of the peak;
  l 70–72 µm gains little more at ss_cold and loses phase margin with 40 fF on OUT (6 % overshoot). An rppd R2 (about 480 µm) holds
  τ_HP over corners, but its end capacitance (about 20 fF at each end) adds to N and to C_OUT, and
  at ff_hot the CSA's own decay is faster, which a corner-fixed τ_HP turns into a 7–8 % undershoot
  (docs/failures-shaper.txt). rhigh's short τ_HP at ff_hot follows the CSA's decay.
- **Input pair.** W/L = 48/0.28 (8 fingers) gives weak inversion for gm. Its WL of 13.4 µm² gives
  σΔVt ≈ 1.5 mV across the pair. The mirror (6/0.5 ×2) and the fold sources (90/0.35) are sized so
  that each adds less than 1 mV referred to the input.
- **Headroom at 1.08 V.** The PMOS fold source plus cascode must fit in VDD − VREF = 0.38 V.
  Both run wide, at Vdsat 0.12–0.17 V. The triode replica XMPCT splits the remaining margin.
- **Tail.** Saturated at ss_cold with the inputs at VREF: Vds 0.30 V, Vdsat 0.12 V.
- **Output swing.** OUT swings down to 0.35 V linearly at 1.08 V: the 30 mV bench step at ss_cold
  (peak 353 mV) gives a gain of 11.76, against 11.67 at 7.5 mV.

## Channel figures (project pulse bench, hand run, 2026-12-22)

`python3 tools/hand_run.py pulse <corner> <folder>`: the whole channel (live bias, CSA and
discriminator as of 22:45, this shaper) at each corner; one 1000 e⁻ hit per range. Settle is from
the peak to the last instant outside ±5 % of the peak around the baseline.

| corner | peak A (mV) | peak B (mV) | B/A | settle A (ns) | settle B (ns) | overshoot A / B (% of peak) | CSA step A / B (mV) | pulse gain A / B |
|---|---|---|---|---|---|---|---|---|
| tt | 233.9 | 59.3 | 0.254 | 5.91 | 6.25 | 3.5 / 1.9 | 25.9 / 6.6 | 9.02 / 9.05 |
| ss_cold | 218.4 | 54.2 | 0.248 | 9.21 | 9.87 | 1.3 / 0.7 | 23.2 / 5.8 | 9.41 / 9.28 |
| ss_hot | 198.5 | 48.7 | 0.246 | 8.45 | 8.60 | 1.8 / 1.4 | 23.0 / 5.8 | 8.64 / 8.44 |
| ff_cold | 252.5 | 64.4 | 0.255 | 10.79 | 4.22 | 9.7 / 4.0 | 27.9 / 7.3 | 9.04 / 8.82 |
| ff_hot | 220.3 | 57.5 | 0.261 | 8.33 | 3.73 | 8.6 / 4.9 | 27.9 / 7.2 | 7.89 / 7.98 |

With the same CSA and discriminator, the previous shaper (C1/C2 = 23, 120 µA tail, R2 l 85 µm,
Rd 45 kΩ) gives: tt 174.0 mV, B/A 0.258, settle 6.55 / 6.53 ns; ss_cold 165.8 mV, 0.249,
9.99 / 10.23 ns; ff_hot 164.8 mV, 0.263, 8.59 / 3.92 ns. Other channel benches with this version:
loops at tt, shaper PM 74.0° (crossing 84 MHz); noise at tt, ENC 59.4 e⁻; frames (30 % occupancy),
wrong frames 0 at tt, ff_cold and ff_hot, 1 at ss_cold and ss_hot (the third of three consecutive
hits, see the limits); channel power 0.62 mW at tt.

The discriminator's input is part of the load: with a plain capacitor in its place (same bench,
same CSA) the figures are

| corner | load on OUT | peak A (mV) | peak B (mV) | B/A | settle A / B (ns) | overshoot A / B (% of peak) |
|---|---|---|---|---|---|---|
| tt | 15 fF | 241.4 | 60.4 | 0.250 | 6.31 / 6.62 | 1.8 / 0.8 |
| tt | 40 fF | 231.1 | 57.8 | 0.250 | 10.31 / 6.15 | 5.4 / 4.1 |
| ss_cold | 15 fF | 225.8 | 54.9 | 0.243 | 9.85 / 10.43 | 0.7 / 0.3 |
| ss_hot | 15 fF | 205.8 | 50.2 | 0.244 | 8.76 / 9.29 | 0.6 / 0.3 |
| ff_hot | 15 fF | 225.9 | 58.9 | 0.261 | 3.66 / 3.90 | 4.9 / 1.9 |

At ss corners the tail is the CSA's: after its fast rise its output creeps up by a further 15–20 %
of the step over about 10 ns, and the shaper passes that on as a slow return. At ff corners the
range-A overshoot with the live discriminator (8.6–9.7 %) falls to 4.9 % at ff_hot with a plain
15 fF in its place (its input's kick on release).

## Results (hand benches, 2026-12-22)

Benches are in `benches/hand/`, run in a run folder with `.spiceinit` copied from
`benches/hand/spiceinit`: `ngspice -b <deck> > log`. To run another corner, change the
`corner_tt.inc` include, for example `sed 's/corner_tt/corner_ss_cold/' shaper_step.sp > d.sp`.
The range-B step is `.param vstep=7.5m`.

How the benches drive the block:
- **IB.** The benches model IB as the bias block gives it: 10 µA at tt, scaled by T/300.15 K and
  by 1/R of a bench rhigh resistor. At ss_cold this gives 6.9 µA, at ff_hot 18.2 µA.
- **IN.** IN is a bench source through 50 Ω with the CSA shape: the integral of a 1.8 ns trapezoid
  with 100 ps edges, a 0.25 ns pole, and τ_F = 150 ns decay. IN rests at 0.5 V.
- **Load.** OUT carries 15 fF.
- **Settle time.** Measured from the peak to the last instant outside ±5 % of the peak around
  the baseline, over a window that runs 40 ns past the peak.

### Step (`shaper_step.sp`), range A (+30 mV at IN, 1000 e⁻)

| corner | baseline (mV) | peak below baseline (mV) | pulse gain | t_peak after hit start (ns) | settle (ns) | overshoot (% of peak) | I(VDD) incl. IB (µA) |
|---|---|---|---|---|---|---|---|
| tt | 699.3 | 328.4 | 10.95 | 3.39 | 4.84 | 4.6 | 257.5 |
| ss_cold | 699.4 | 353.2 | 11.77 | 4.03 | 6.76 | 4.6 | 156.7 |
| ss_hot | 699.0 | 323.1 | 10.77 | 3.75 | 6.04 | 3.8 | 258.1 |
| ff_cold | 699.4 | 305.7 | 10.19 | 2.99 | 6.60 | 5.5 | 317.0 |
| ff_hot | 698.7 | 268.6 | 8.95 | 2.89 | 6.04 | 6.0 | 492.1 |

The overshoot includes the bench CSA's τ_F = 150 ns tail, about 3.5 % of the peak at this gain
(the CSA's τ_F is 100–130 ns at ff and 0.9–6 µs elsewhere; `.param tf=900n` gives the tt case).
This bench's fast CSA model (0.25 ns pole) and 15 fF load are the best case; the channel figures
above are the ones that count. Heavier load: `.param cl=40f` (tt: 304.0 mV, 10.6 % overshoot with
τ_F = 150 ns; 307.0 mV, 8.2 % with τ_F = 900 ns; 20 fF and τ_F = 900 ns: 325.9 mV, 3.6 %, 5.1 ns).

### Range B size (+7.5 mV) and linearity

| corner | peak (mV) | gain | B/A peak ratio | settle (ns) |
|---|---|---|---|---|
| tt | 81.69 | 10.89 | 0.249 | 4.86 |
| ss_cold | 87.62 | 11.68 | 0.248 | 6.80 |
| ss_hot | 79.37 | 10.58 | 0.246 | 6.24 |
| ff_cold | 76.22 | 10.16 | 0.249 | 6.58 |
| ff_hot | 68.04 | 9.07 | 0.253 | 5.92 |

The range-A step at ss_cold takes OUT to 0.35 V (1.08 V supply) with the same gain as range B
within 0.8 %.

### Loop (`shaper_loop.sp`)

The loop is broken between OUT and FB by Middlebrook double injection (voltage, then current), so
the loads stay in place on both sides. IN is driven through 50 Ω.

| corner | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (°) | gain margin (dB) |
|---|---|---|---|---|
| tt | 51.9 | 87.6 | 69.1 | 31.1 |
| ss_cold | 52.2 | 65.0 | 71.3 | 31.1 |
| ff_hot | 50.8 | 120.4 | 64.8 | 32.7 |

Channel loops bench at tt (live discriminator on OUT): shaper PM 74.0°.

### Offset (`shaper_offset.sp`)

Setup: the kit's mos_ss_mismatch section with res_wcs and cap_wcs, 0 °C, 1.08 V, `.options seed=N`
for N = 1…20. One sample per run; the samples differ, and XM1's Vth differs from seed to seed.

| quantity | value |
|---|---|
| OUT − VREF, mean | +0.04 mV |
| σ | 1.60 mV (limit 2.5) |
| range | −2.75 … +2.61 mV |

The nominal (no mismatch) offset is −0.69 mV at tt and −0.57 mV at ss_cold. It comes from the
pair's Vds difference across the mirror.

### Noise (`shaper_noise.sp`)

This is the shaper's own output noise, with IN held by 50 Ω, integrated from 10 kHz to 10 GHz.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output noise (mV rms) | 3.40 | 2.98 | 3.36 | 3.45 | 3.98 |
| referred to a hit (e⁻, bench) | 14.4 | 12.6 | 14.2 | 14.6 | 16.9 |

It adds in quadrature to the CSA's ENC. The channel noise bench gives 59.4 e⁻ at tt.

### Operating points (`shaper_op.sp`)

At rest, inputs at VREF, loop closed. Margin = |Vds| − Vdsat (V). XMPCT and XMNCT are triode by
design.

| device | role | Id tt (µA) | margin tt | Id ss_cold (µA) | margin ss_cold | gm/Id tt |
|---|---|---|---|---|---|---|
| XMT | tail | 161.0 | 0.212 | 101.2 | 0.182 | 16.2 |
| XM1 / XM2 | input pair | 80.1 / 80.9 | 0.557 / 0.552 | 50.3 / 50.8 | 0.531 / 0.526 | 21.0 |
| XMP1 / XMP2 | fold sources | 104.8 / 105.2 | 0.028 / 0.033 | 63.2 / 63.5 | 0.020 / 0.026 | 14.6 |
| XMP3 / XMP4 | PMOS cascodes | 24.7 / 24.3 | 0.184 / 0.496 | 12.9 / 12.7 | 0.118 / 0.404 | 15.7 |
| XMN3 / XMN4 | NMOS cascodes | 24.7 / 24.3 | 0.314 / 0.010 | 12.9 / 12.7 | 0.376 / 0.097 | 17.1 |
| XMN5 / XMN6 | mirror | 24.7 / 24.3 | 0.102 / 0.084 | 12.9 / 12.7 | 0.089 / 0.074 | 13.7 |
| XMB0 | IB diode | 10.0 | 0.204 | 6.8 | 0.266 | 16.3 |
| XMPB / XMPR3 | PMOS reference | 12.9 / 13.1 | 0.312 / 0.405 | 8.1 / 8.0 | 0.366 / 0.318 | 14.7 |
| XMPCB / XMPCT | PMOS cascode bias | 11.6 | 0.342 / triode | 7.1 | 0.391 / triode | 15.2 |
| XMNCB / XMNCT | NMOS cascode bias | 13.1 | 0.278 / triode | 8.0 | 0.334 / triode | 15.7 |

Node voltages at tt: ta 0.348, xa 1.026, cb 0.384, na 0.254, vbp1 0.741, vbp2 0.544, vbn 0.649 V.
At ss_hot (1.08 V, 85 °C) XMP1 has 29 mV and XMP3 27 mV of margin.

Supply current at tt is 247.5 µA from VDD (the bench's 257.5 µA includes the 10 µA IB), within
the 250 µA budget.

### Crossings (step bench, range A, +30 mV, 2026-12-22)

Each deck is `shaper_step.sp` with the corner include replaced by the kit sections listed.

| case | MOS / R / C, T, VDD | peak (mV) | gain | settle (ns) | overshoot (%) |
|---|---|---|---|---|---|
| slow, cold, high supply | mos_ss / wcs / wcs, 0 °C, 1.32 V | 372.8 | 12.43 | 6.50 | 4.4 |
| fast, hot, low supply | mos_ff / bcs / bcs, 85 °C, 1.08 V | 247.1 | 8.24 | 3.54 | 3.4 |
| ss MOS, bcs passives, cold | mos_ss / bcs / bcs, 0 °C, 1.08 V | 283.2 | 9.44 | 7.38 | 5.8 |
| ss MOS, bcs passives, hot | mos_ss / bcs / bcs, 85 °C, 1.08 V | 246.8 | 8.23 | 3.56 | 3.7 |
| ff MOS, wcs passives, hot | mos_ff / wcs / wcs, 85 °C, 1.32 V | 348.5 | 11.62 | 5.56 | 4.0 |
| ff MOS, wcs passives, cold | mos_ff / wcs / wcs, 0 °C, 1.32 V | 382.4 | 12.75 | 6.38 | 4.1 |

## Known limits of this version

- **Recovery at ss and ff_cold.** In the channel the settle is 9.2–9.9 ns at ss_cold (row 10,
  target 8.5) and 8.5–8.6 ns at ss_hot; the CSA's slow settling (a further 15–20 % of its step over
  about 10 ns) sets it, with τ_HP at 1.33× on top. Range A at ff_cold settles in 10.8 ns with the
  live discriminator (9.7 % overshoot from its input's kick).
- **Heavy load with a fast CSA.** With 40 fF on OUT the overshoot is 5.4 % at tt (present CSA) and
  more with a faster CSA (bench model: 8.2 % with τ_F = 900 ns, against 3.6 % with 20 fF). The design
  load is 15–20 fF; holding 40 fF with a fast CSA takes more loss (Rd l 14 µm: 4.9 %) at 8–10 % of
  the peak and a longer ss_cold tail.
- **Pile-up (frames at ss_cold, ss_hot).** A CR-RC shaper without pole-zero cancellation turns
  the CSA's discharge slope into a baseline shift of C1/C2·τ_HP·dV/dt: +30 to +100 mV after bursts
  at 30 % occupancy at ss corners. The third of three consecutive hits then gives a pulse that
  reaches −127 mV for about 2 ns, too short for the discriminator at ss_cold (2.5 ns delay), and
  the CSA's step is down to 12–16 mV there.
- **Range ratio at ff_hot.** 0.261 (target 0.25 ± 0.015); the shaper's own B/A gain ratio is
  0.246–0.253.
- **Thin headroom margins.** XMP1/XMP2 have 20–33 mV over Vdsat at tt, ss_cold and ss_hot; XMP3
  27 mV at ss_hot. XMN4 (the diode side of the low-voltage mirror) sits at the triode edge at tt;
  that only lowers the mirror's accuracy.
- **Supply current.** 247.5 µA at tt, 2.5 µA under the budget.
- **CSA load.** C1 is 175 fF plus about 18 fF of bottom plate on the CSA output.
- **Rd–Cd doublet.** A slow (about 28 ns) component of 1–2 % of the peak.
- **Not yet run.** The extracted view.
