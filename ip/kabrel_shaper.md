# kabrel_shaper — active band-pass shaper

Second stage of the kabrel charge readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It takes the CSA output step (+Q/C_F, about +30 mV for 1000 e⁻ in range A), removes the CSA's DC
level and slow tail, and gives the discriminator a negative pulse of about 235 mV below VREF. The
pulse peaks 3.4 ns after the hit starts and is back within ±5 % of the peak 5.5 ns later (tt). Netlist: `kabrel_shaper.spice` (hand-written SPICE, kit devices only).

## Ports (fixed order)

`.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS`

| Pin | Dir | Description |
|---|---|---|
| IN | in | CSA follower output. DC level anywhere in 0.2–0.9 V; it reaches the OTA only through C1 |
| OUT | out | Shaper output. Rests at VREF (+ offset); a hit drives it down. Load: discriminator gate and wiring, 15 fF |
| FB | in | Return of the feedback network (C2 ∥ R2 to the summing node). The channel joins OUT to FB |
| VREF | in | Baseline reference, 0.70 V (1 kΩ source). Drives a gate only, so it takes no DC current |
| IB | in | 10 µA sourced by kabrel_bias. It ends in an NMOS diode (about 0.34 V at tt) |
| VDD, VSS | supply | 1.2 V nominal |

## Topology

- **Band-pass.** C1 is 23 equal cap_cmim units (1.8 × 1.8 µm, 5.15 fF each, separate instances).
  It runs from IN to the OTA's − input. C2 is one unit of the same cap, in parallel with R2 (rhigh,
  w 0.5 µm, l 85 µm, about 250 kΩ), from FB to the same node. The + input is at VREF. Only C1
  connects IN to the OTA, and there is no pole-zero network. The CSA's DC level and drift therefore
  never reach the baseline, which is VREF plus the OTA offset.
- **OTA.** NMOS-input folded cascode with a single-ended output through a low-voltage cascode NMOS
  mirror. OUT is the only high-impedance node.
  - Tail: 12 units, 120 µA at tt.
  - Input pair: XM1 and XM2, separate instances, to be drawn common-centroid. They run in weak
    inversion at 60 µA each, with gm/Id of about 22.
  - PMOS fold sources: 7 units. PMOS and NMOS cascodes carry about 21 µA.
  - The cascode gates come from stacks of a replica diode and a triode replica (XMPCB/XMPCT,
    XMNCB/XMNCT). These keep the headroom split across the corners.
  - All bias currents are mirrored from IB. The beta multiplier sets IB to n·U_T·ln K/R_rhigh, so
    the pair's gm follows 1/R, the same law as R2.
- **Damping network.** Rd (rhigh, about 45 kΩ) in series with Cd (cap_cmim 20 × 20 µm, about
  0.63 pF) from OUT to VSS. Cd blocks DC, so no current flows at rest. Inside the pulse band Rd
  loads the OTA output to an in-band gain gm·Rd of about 60 (see the sizing reasons below). Rd is
  rhigh, so gm·Rd does not change across the corners.
- **Wire loads.** Estimated wire loads Cw_* are on inm, IN, FB, OUT, nd, xa, xb and ta. They
  total 31 fF and come out once the block is drawn.

Transfer function, including the loss:

H(s) ≈ −(C1/C2)·sτ_HP / (1 + sτ_HP(1 + N/A) + s²Nτ_HP/ω_u)

where:
- τ_HP = R2·C2 ≈ 1.3 ns;
- N ≈ 30 is the noise gain, set by C1, C2, the pair's Cgg of about 28 fF and the wiring;
- ω_u is the OTA's GBW (about 3 GHz);
- A = gm·Rd.

## Sizing reasons

- **Recovery.** Without the damping network (A ≈ 300) the two poles are complex, with
  ζ ≈ ½·√(ω_c·τ_HP) ≈ 0.55 at any GBW reachable in 250 µA. That shows as 8–15 % overshoot and
  recovery times of 9–13 ns (docs/failures-shaper.txt). With A ≈ 60 the term N/A ≈ 0.5 lifts ζ
  to about 0.8. This damping does not depend on the pole positions.
- **Pulse gain.** Rd's loss costs about 17 % of the peak. C1/C2 = 23 buys it back, which gives a
  pulse gain of 7.9 at tt (window 7–8).
- **Why τ_HP ≈ 1.3 ns.** rhigh spreads ±25 % by corner and has a negative TC. With τ_HP ≈ 1.3 ns
  the ss_cold return (τ_HP about 1.33×) still fits the 8.5 ns budget. Even so, ff_hot (τ_HP about
  0.66×, more ballistic deficit on the 1.8 ns charge) keeps 196 mV.
- **Input pair.** W/L = 48/0.28 (8 fingers) gives weak inversion for gm. Its WL of 13.4 µm² gives
  σΔVt ≈ 1.5 mV across the pair. The mirror (6/0.5 ×2) and the fold sources (70/0.35) are sized so
  that each adds less than 1 mV referred to the input.
- **Headroom at 1.08 V.** The PMOS fold source plus cascode must fit in VDD − VREF = 0.38 V.
  Both run wide, at Vdsat 0.12–0.17 V. The triode replica XMPCT splits the remaining margin.
- **Tail.** Saturated at ss_cold with the inputs at VREF: Vds 0.31 V, Vdsat 0.12 V.
- **Output swing.** OUT swings down to 0.36 V linearly at 1.08 V. The 40 mV step at ss_cold gives
  a gain of 8.40, against 8.42 at 30 mV.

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
| tt | 699.3 | 235.8 | 7.86 | 3.39 | 5.48 | 3.7 | 211.7 |
| ss_cold | 699.4 | 252.5 | 8.42 | 4.03 | 7.68 | 4.0 | 129.0 |
| ss_hot | 699.0 | 233.8 | 7.79 | 3.73 | 6.84 | 3.5 | 211.9 |
| ff_cold | 699.3 | 219.4 | 7.31 | 2.99 | 4.04 | 4.2 | 260.7 |
| ff_hot | 698.5 | 196.3 | 6.54 | 2.91 | 3.50 | 4.3 | 403.8 |

The overshoot includes the CSA's τ_F tail, about 2.3 % of the peak.

### Range B size (+7.5 mV) and linearity

| corner | peak (mV) | gain | B/A peak ratio | settle (ns) |
|---|---|---|---|---|
| tt | 58.78 | 7.84 | 0.249 | 5.50 |
| ss_cold | 62.91 | 8.39 | 0.249 | 7.72 |
| ss_hot | 57.37 | 7.65 | 0.245 | 7.06 |
| ff_cold | 54.76 | 7.30 | 0.250 | 4.02 |
| ff_hot | 49.13 | 6.55 | 0.250 | 3.52 |

Large step (+40 mV, OUT to about VREF − 0.31/−0.34 V): ss_cold peak 336.1 mV, gain 8.40;
ss_hot 311.2 mV, gain 7.78.

### Loop (`shaper_loop.sp`)

The loop is broken between OUT and FB by Middlebrook double injection (voltage, then current), so
the loads stay in place on both sides. IN is driven through 50 Ω.

| corner | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (°) | gain margin (dB) |
|---|---|---|---|---|
| tt | 52.3 | 86.6 | 72.9 | 29.8 |
| ss_cold | 52.6 | 64.6 | 75.1 | 29.9 |
| ff_hot | 51.1 | 117.5 | 68.3 | 31.5 |

### Offset (`shaper_offset.sp`)

Setup: the kit's mos_ss_mismatch section with res_wcs and cap_wcs, 0 °C, 1.08 V, `.options seed=N`
for N = 1…20. One sample per run; the samples differ, and XM1's Vth differs from seed to seed.

| quantity | value |
|---|---|
| OUT − VREF, mean | +0.04 mV |
| σ | 1.64 mV (limit 2.5) |
| range | −2.86 … +2.70 mV |

The nominal (no mismatch) offset is −0.70 mV at tt and −0.57 mV at ss_cold. It comes from the
pair's Vds difference across the mirror.

### Noise (`shaper_noise.sp`)

This is the shaper's own output noise, with IN held by 50 Ω, integrated from 10 kHz to 10 GHz.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output noise (mV rms) | 3.11 | 2.71 | 3.11 | 3.14 | 3.68 |

Referred to a range-A hit with the tt pulse gain, this is 13 e⁻ at tt. It adds in quadrature to
the CSA's ENC.

### Operating points (`shaper_op.sp`)

At rest, inputs at VREF, loop closed. Margin = |Vds| − Vdsat (V). XMPCT and XMNCT are triode by
design.

| device | role | Id tt (µA) | margin tt | Id ss_cold (µA) | margin ss_cold | gm/Id tt |
|---|---|---|---|---|---|---|
| XMT | tail | 121.8 | 0.223 | 76.6 | 0.191 | 16.2 |
| XM1 / XM2 | input pair | 60.6 / 61.2 | 0.541 / 0.535 | 38.1 / 38.5 | 0.518 / 0.513 | 22.6 |
| XMP1 / XMP2 | fold sources | 81.9 / 82.2 | 0.036 / 0.041 | 49.4 / 49.6 | 0.026 / 0.031 | 14.6 |
| XMP3 / XMP4 | PMOS cascodes | 21.3 / 21.0 | 0.180 / 0.502 | 11.3 / 11.1 | 0.115 / 0.408 | 16.5 |
| XMN3 / XMN4 | NMOS cascodes | 21.3 / 21.0 | 0.309 / −0.004 | 11.3 / 11.1 | 0.373 / 0.087 | 17.9 |
| XMN5 / XMN6 | mirror | 21.3 / 21.0 | 0.114 / 0.094 | 11.3 / 11.1 | 0.097 / 0.082 | 14.4 |
| XMB0 | IB diode | 10.0 | 0.204 | 6.8 | 0.266 | 16.3 |
| XMPB / XMPR3 | PMOS reference | 12.9 / 13.1 | 0.312 / 0.405 | 8.1 / 8.0 | 0.366 / 0.318 | 14.7 |
| XMPCB / XMPCT | PMOS cascode bias | 11.6 | 0.342 / triode | 7.1 | 0.391 / triode | 15.2 |
| XMNCB / XMNCT | NMOS cascode bias | 13.1 | 0.278 / triode | 8.0 | 0.334 / triode | 15.7 |

Node voltages at tt: ta 0.359, xa 1.018, cb 0.373, na 0.262, vbp1 0.741, vbp2 0.544, vbn 0.649 V.

Supply current at tt is 201.7 µA from VDD (the bench's 211.7 µA includes the 10 µA IB), within
the 250 µA budget.

### Crossings (step bench, range A, +30 mV, 2026-12-22)

Each deck is `shaper_step.sp` with the corner include replaced by the kit sections listed. This is
a first pass, not the full crossings set.

| case | MOS / R / C, T, VDD | peak (mV) | gain | settle (ns) | overshoot (%) |
|---|---|---|---|---|---|
| slow, cold, high supply | mos_ss / wcs / wcs, 0 °C, 1.32 V | 267.0 | 8.90 | 7.34 | 3.9 |
| fast, hot, low supply | mos_ff / bcs / bcs, 85 °C, 1.08 V | **176.4** | 5.88 | 4.14 | 2.6 |
| ss MOS, bcs passives, cold | mos_ss / bcs / bcs, 0 °C, 1.08 V | 203.0 | 6.77 | 4.34 | 4.2 |
| ss MOS, bcs passives, hot | mos_ss / bcs / bcs, 85 °C, 1.08 V | **177.1** | 5.90 | 4.12 | 2.8 |
| ff MOS, wcs passives, hot | mos_ff / wcs / wcs, 85 °C, 1.32 V | 254.7 | 8.49 | 6.24 | 3.4 |
| ff MOS, wcs passives, cold | mos_ff / wcs / wcs, 0 °C, 1.32 V | 273.3 | 9.11 | 7.22 | 3.7 |

Two cases fall below 180 mV with the bench's fixed 30 mV step: rhigh at bcs combined with hot.
There R2 is about 0.55× nominal and τ_HP about 0.75 ns, against the 1.8 ns charge collection. In
the channel, the CSA's step grows at bcs because C_F is smaller, so the channel run decides the
row. If it misses there, the fix is a longer R2 with a stronger damping network, or an rppd R2 with
its smaller spread.

## Known limits of this version

- **Thin headroom margins.**
  - XMP1/XMP2 have 26–57 mV over Vdsat at every corner.
  - XMP3 has 23 mV at ss_hot (1.08 V, 85 °C). Its small-signal gain there is 1.8 % below the
    large-signal gain, so B/A is 0.245 at ss_hot.
  - XMN4 (the diode side of the low-voltage mirror) sits at the triode edge at tt and ff. That
    only lowers the mirror's accuracy.
- **ff_hot.** The pulse gain is 6.5 (peak 196 mV with the bench's fixed 30 mV step) because R2 is
  34 % low there. The channel's own CSA step is larger at bcs (smaller C_F).
- **τ_HP.** It is 1.3 ns, not 1.5–1.7 ns. Together with the damping network it holds recovery
  under 8.5 ns at wcs.
- **Rd–Cd doublet.** It adds a slow (about 28 ns) component of about 1–2 % of the peak. With the
  τ_F tail the overshoot stays at or below 4.3 %.
- **Not yet run.** The extracted view and a pile-up run at 30 % occupancy. The crossings above are
  a first pass.
