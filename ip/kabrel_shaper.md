# kabrel_shaper — active band-pass shaper

Second stage of the kabrel charge readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It takes the CSA output step (+Q/C_F, about +25 mV for 1000 e⁻ in range A), removes the CSA's DC
level and slow tail, and gives the discriminator a negative pulse below VREF. In the channel, with
the present CSA and discriminator, a 1000 e⁻ range-A hit gives 230 mV at tt, peaking 4.4 ns after
the hit starts. At every locked corner it is back within ±5 % of the peak 8.4 ns after the peak in
range A and 7.9 ns after it in range B. Netlist: `kabrel_shaper.spice` (hand-written SPICE,
kit devices only).

## Ports (fixed order)

`.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS`

| Pin | Dir | Description |
|---|---|---|
| IN | in | CSA follower output. DC level anywhere in 0.2–0.9 V; it reaches the OTA only through C1 (load about 245 fF: 221 fF of C1 and its bottom plate) |
| OUT | out | Shaper output. Rests at VREF (+ offset); a hit drives it down. Load: discriminator input, 15–40 fF |
| FB | in | Return of the feedback network (C2 ∥ R2 to the summing node). The channel joins OUT to FB |
| VREF | in | Baseline reference, 0.70 V (1 kΩ source). Drives a gate only, so it takes no DC current |
| IB | in | 10 µA sourced by kabrel_bias. It ends in an NMOS diode (about 0.34 V at tt) |
| VDD, VSS | supply | 1.2 V nominal |

## Topology

- **Band-pass.** C1 is 43 equal cap_cmim units (1.8 × 1.8 µm, 5.15 fF each, separate instances,
  221 fF). It runs from IN to the OTA's − input. C2 is one unit of the same cap, in parallel with
  R2 (rhigh, w 0.5 µm, l 52 µm, 169 kΩ at tt), from FB to the same node. The + input is at VREF.
  Only C1 connects IN to the OTA, and there is no pole-zero network. The CSA's DC level and drift
  therefore never reach the baseline, which is VREF plus the OTA offset.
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
- **Damping network.** Rd (rhigh, w 0.5 µm, l 11.5 µm, 37.6 kΩ at tt) in series with Cd (cap_cmim
  28 × 28 µm, 1.18 pF) from OUT to VSS. Cd blocks DC, so no current flows at rest. Inside the pulse
  band Rd loads the OTA output to an in-band gain gm·Rd of about 68 (see the sizing reasons below).
  Rd is rhigh, so gm·Rd does not change across the corners.
- **Wire loads.** The netlist has none. The block is drawn, and its extracted netlist carries the
  wiring (280 fF in all, see Layout). The estimates it replaced (Cw_*, 45 fF) are compared there.

Transfer function, including the loss:

H(s) ≈ −(C1/C2)·sτ_HP / (1 + sτ_HP(1 + N/A) + s²Nτ_HP/ω_u)

where:
- τ_HP = R2·C2 ≈ 0.87 ns (1.26 ns at ss_cold, 0.52 ns at ff_hot; kit values of R2 and C2);
- N ≈ 51 is the noise gain, set by C1, C2, the pair's Cgg of about 28 fF and the wiring;
- ω_u = gm/C_OUT is the OTA's GBW with the load on OUT (discriminator, wiring, C2);
- A = gm·Rd.

## Sizing reasons

- **Recovery sets τ_HP.** The shaper has no pole-zero cancellation (a resistor across C1 would
  carry the CSA's 0.2–0.9 V DC level onto the baseline). The CSA's range-A discharge (time
  constant about 85 ns at ff corners, µs elsewhere) is a slope dV/dt on IN, and the band-pass turns
  a slope into a positive tail C1/C2·τ_HP·dV/dt that sits under the pulse's own overshoot. At
  ff_cold that tail was 4.4 % of the peak with τ_HP = 1.15 ns and the range-A settle 9.5–10.8 ns.
  τ_HP 0.87 ns brings the tail to about 3.7 % and the settle to 8.4 ns. C1/C2 went 34 → 43 to buy
  back the peak lost to the shorter τ_HP.
- **Damping.** Without the damping network (A ≈ 300) the two poles are complex, with
  ζ ≈ ½·√(ω_u·τ_HP/N) ≈ 0.5. With the loss, ζ ≈ ½·(1 + N/A)·√(ω_u·τ_HP/N). The present CSA rises
  in about 1.5 ns at tt, fast enough to excite the poles: at tt the old sizing (A ≈ 85) overshot
  5.3 % and settled in 9.0 ns. A ≈ 68 (Rd l 11.5 µm) brings tt to 4.8–5.2 % (settle 4.9–7.9 ns, depending on the CSA revision). More loss lowers the
  overshoot further but lengthens the tail (it scales as τ_HP·(1 + N/A)) and costs peak: Rd l
  12–13 µm with the old τ_HP settled in 10.5–11.3 ns at ff_cold (doc/failures.md, kabrel_shaper).
- **Cd.** Rd·Cd ≈ 44 ns. Below 1/(Rd·Cd) the loss is gone, and the Rd–Cd doublet adds a slow
  component of the same sign as the tail. 1.18 pF settles 0.2–0.4 ns sooner at ff_cold than
  0.63 pF; 0.31 pF was 1.3 ns slower. Larger than 1.2 pF gains less than 0.1 ns.
- **Pulse gain.** The CSA's range-A rise costs ballistic deficit against τ_HP. With the shorter τ_HP,
  C1/C2 = 43 gives a pulse gain of 9.1 at tt (7.7 at ff_hot, 9.5 at ss_cold). The smallest peak is
  198 mV at ss_hot (row 180).
- **Noise cost.** The shorter τ_HP and the lighter loss widen the noise band: the channel's ENC at
  ff_hot goes from 69.3 to 72.2 e⁻ with the same CSA (row 80); 71.9 e⁻ with the CSA of 23:39. The shaper's own output noise is
  about 3.6 mV rms at ff_hot, and R2's thermal noise (about kT/C2 at OUT) is its largest single part.
- **Why rhigh.** rhigh spreads ±25 % by corner and has a −2300 ppm/K TC, so τ_HP is about 1.45× at
  ss_cold and 0.6× at ff_hot. The pair's gm follows the same resistor, so gm·Rd (the damping) holds.
  An rppd R2 (about 480 µm) holds τ_HP over corners, but its end capacitance (about 20 fF at each
  end) adds to N and to C_OUT (doc/failures.md, kabrel_shaper).
- **Input pair.** W/L = 48/0.28 (8 fingers) gives weak inversion for gm. Its WL of 13.4 µm² gives
  σΔVt ≈ 1.5 mV across the pair. The mirror (6/0.5 ×2) and the fold sources (90/0.35) are sized so
  that each adds less than 1 mV referred to the input.
- **Headroom at 1.08 V.** The PMOS fold source plus cascode must fit in VDD − VREF = 0.38 V.
  Both run wide, at Vdsat 0.12–0.17 V. The triode replica XMPCT splits the remaining margin.
- **Tail.** Saturated at ss_cold with the inputs at VREF: Vds 0.30 V, Vdsat 0.12 V.
- **Output swing.** OUT swings down to about 0.35 V linearly at 1.08 V. The 30 mV bench step at
  ss_cold (peak 342 mV) gives a gain of 11.40; the 7.5 mV step gives 11.32.

## Channel figures (project pulse bench, hand run, 2026-12-22 23:43)

`python3 tools/hand_run.py pulse <corner> <folder>`: the whole channel at each corner, with this
shaper and the live bias, CSA (as of 23:39) and discriminator (as of 22:58). There is one 1000 e⁻
hit per range. Settle runs from the peak to the last instant outside ±5 % of the peak around the
baseline.

| corner | peak A (mV) | peak B (mV) | B/A | settle A (ns) | settle B (ns) | overshoot A / B (% of peak) | CSA step A / B (mV) | pulse gain A / B |
|---|---|---|---|---|---|---|---|---|
| tt | 229.7 | 59.2 | 0.258 | 7.92 | 4.90 | 5.2 / 3.4 | 25.2 / 6.4 | 9.11 / 9.26 |
| ss_cold | 220.8 | 55.2 | 0.250 | 7.22 | 7.86 | 2.6 / 1.4 | 23.0 / 5.8 | 9.59 / 9.51 |
| ss_hot | 199.0 | 48.7 | 0.245 | 6.72 | 6.83 | 3.0 / 2.9 | 22.6 / 5.7 | 8.80 / 8.52 |
| ff_cold | 240.4 | 63.0 | 0.262 | 8.34 | 6.06 | 11.4 / 5.9 | 27.5 / 7.1 | 8.73 / 8.88 |
| ff_hot | 208.0 | 55.4 | 0.266 | 7.06 | 5.87 | 10.2 / 7.1 | 27.3 / 7.0 | 7.63 / 7.91 |

With the same bias, CSA and discriminator, the previous shaper (C1/C2 = 34, R2 l 75 µm, Rd l
16 µm, Cd 0.63 pF) gives the figures below.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| settle A (ns) | 9.19 | 7.87 | 7.31 | 9.61 | 7.91 |
| settle B (ns) | 5.39 | 8.43 | 7.40 | 6.97 | 6.74 |
| peak A (mV) | 245.2 | 236.3 | 213.8 | 257.3 | 224.6 |
| B/A | 0.256 | 0.248 | 0.243 | 0.260 | 0.265 |

At tt the range-A overshoot, 5.2 %, sits just past the 5 % band, so the settle is the end of the
overshoot hump (7.9 ns). With the CSA of 23:25 (a 20 µA follower) it was 4.8 % and the settle was
4.9 ns.

At ff corners the range-A overshoot (10–11 %) has two parts:
- About 3.7 % is the tail of the CSA's discharge slope. It decays with the CSA's own time constant
  (about 85 ns) and stays inside the 5 % band.
- The rest is the band-pass's ringing hump, which has decayed into the band 8.3 ns after the peak.

In range B the CSA discharges about 4× more slowly, so the tail is under 1 %.

Other channel benches with this version (hand runs 23:40–23:42, live blocks):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frames: wrong frames (30 % occupancy) | 0 | 0 | 0 | 0 | 0 |
| startup: wrong frames | 0 | 0 | 0 | 0 | 0 |
| loops: shaper PM (°) / crossing (MHz) | 70.2 / 82 | 73.6 / 58 | – | – | 64.3 / 113 |
| loops: CSA PM A / B (°) | 74.3 / 74.6 | 72.8 / 69.0 | – | – | 74.0 / 70.8 |
| noise: ENC (e⁻) | 58.2 | 51.9 | – | – | 71.9 |

Channel power is 0.66 mW at tt (frames bench). The shaper's current did not change. With the
previous shaper and the CSA of 23:25, the ENC at ff_hot was 69.3 e⁻.

## Results (hand benches, 2026-12-22, this version)

These runs had the estimated wire loads (Cw_*, 45 fF) in the netlist. The extracted view's figures
are under Layout.

Benches are in `benches/hand/`, run by `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER).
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
| tt | 699.3 | 316.3 | 10.54 | 3.23 | 4.26 | 4.6 | 257.5 |
| ss_cold | 699.4 | 341.9 | 11.40 | 3.83 | 5.96 | 4.5 | 156.7 |
| ss_hot | 699.0 | 310.7 | 10.36 | 3.57 | 5.36 | 3.6 | 258.1 |
| ff_cold | 699.4 | 291.9 | 9.73 | 2.87 | 5.70 | 5.6 | 317.0 |
| ff_hot | 698.7 | 253.9 | 8.46 | 2.77 | 5.20 | 5.9 | 492.1 |

The overshoot includes the tail from the bench CSA's τ_F = 150 ns. At this gain that tail is
about 2.5 % of the peak. The CSA's τ_F is about 85 ns at ff and 0.9–6 µs elsewhere; `.param tf=900n`
gives the tt case. This bench's fast CSA model (0.25 ns pole) and 15 fF load are the best case.
The channel figures above are the ones that count.

### Range B size (+7.5 mV) and linearity

| corner | peak (mV) | gain | B/A peak ratio | settle (ns) |
|---|---|---|---|---|
| tt | 78.68 | 10.49 | 0.249 | 4.24 |
| ss_cold | 84.89 | 11.32 | 0.248 | 5.94 |
| ss_hot | 76.34 | 10.18 | 0.246 | 5.50 |
| ff_cold | 72.79 | 9.71 | 0.249 | 5.68 |
| ff_hot | 64.01 | 8.54 | 0.252 | 5.10 |

### Loop (`shaper_loop.sp`)

The loop is broken between OUT and FB by Middlebrook double injection (voltage, then current), so
the loads stay in place on both sides. IN is driven through 50 Ω; OUT carries 15 fF.

| corner | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (°) | gain margin (dB) |
|---|---|---|---|---|
| tt | 51.9 | 86.5 | 68.9 | 31.9 |
| ss_cold | 52.2 | 63.1 | 71.0 | 32.0 |
| ss_hot | 46.2 | 66.1 | 73.5 | 33.4 |
| ff_cold | 53.5 | 114.3 | 65.7 | 31.1 |
| ff_hot | 50.8 | 121.1 | 65.2 | 33.2 |

With the live discriminator on OUT, the channel loops bench gives a shaper PM of 71.5° at tt,
75.1° at ss_cold and 65.4° at ff_hot.

### Offset (`shaper_offset.sp`)

Setup: the kit's mos_ss_mismatch section with res_wcs and cap_wcs, 0 °C, 1.08 V, `.options seed=N`
for N = 1…20. One sample per run; the samples differ, and XM1's Vth differs from seed to seed.

| quantity | value |
|---|---|
| OUT − VREF, mean | +0.04 mV |
| σ | 1.60 mV (limit 2.5) |
| range | −2.75 … +2.61 mV |

The nominal (no mismatch) offset is −0.69 mV at tt and −0.57 mV at ss_cold. It comes from the
pair's Vds difference across the mirror. The channel offset bench (one sample, ss_cold) gives
−9.90 mV, the same as with the previous shaper (the DC circuit is unchanged).

### Noise (`shaper_noise.sp`)

This is the shaper's own output noise, with IN held by 50 Ω, integrated from 10 kHz to 10 GHz.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output noise (mV rms) | 3.15 | 2.77 | 3.08 | 3.19 | 3.58 |
| referred to a hit (e⁻; channel tt peak, 229.8 mV per 1000 e⁻) | 13.7 | 12.0 | 13.4 | 13.9 | 15.6 |

It adds in quadrature to the CSA's ENC. The channel noise bench gives 58.2 e⁻ at tt and 71.9 e⁻
at ff_hot.

### Operating points (`shaper_op.sp`)

The bias and OTA devices are the same as in the previous version, so these operating points still
apply (the changes are in C1, R2, Rd and Cd, which carry no DC current).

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

### Crossings (step bench, range A, +30 mV, 2026-12-22, previous version: C1/C2 = 34, R2 l 75 µm, Rd l 16 µm)

Each deck is `shaper_step.sp` with the corner include replaced by the kit sections listed.

| case | MOS / R / C, T, VDD | peak (mV) | gain | settle (ns) | overshoot (%) |
|---|---|---|---|---|---|
| slow, cold, high supply | mos_ss / wcs / wcs, 0 °C, 1.32 V | 372.8 | 12.43 | 6.50 | 4.4 |
| fast, hot, low supply | mos_ff / bcs / bcs, 85 °C, 1.08 V | 247.1 | 8.24 | 3.54 | 3.4 |
| ss MOS, bcs passives, cold | mos_ss / bcs / bcs, 0 °C, 1.08 V | 283.2 | 9.44 | 7.38 | 5.8 |
| ss MOS, bcs passives, hot | mos_ss / bcs / bcs, 85 °C, 1.08 V | 246.8 | 8.23 | 3.56 | 3.7 |
| ff MOS, wcs passives, hot | mos_ff / wcs / wcs, 85 °C, 1.32 V | 348.5 | 11.62 | 5.56 | 4.0 |
| ff MOS, wcs passives, cold | mos_ff / wcs / wcs, 0 °C, 1.32 V | 382.4 | 12.75 | 6.38 | 4.1 |

## Layout

`layout/kabrel_shaper.tcl` (helpers in `layout/common.tcl`) places the kit's sg13g2:: generator
cells and wires them with metal and vias. `make layout` runs it in Magic in batch mode with the
kit's magicrc and writes `build/layout/kabrel_shaper.gds`. The block is 57.7 × 82.1 µm (4737 µm²).
Ports are labelled on Metal4 (IN at the bottom edge, FB on the right, VREF, IB, OUT and VSS at the
top) and on the Metal3 VDD rail of the PMOS row.

![kabrel_shaper layout](../doc/kabrel_shaper_layout.png)

From the bottom up:

- **Capacitor array.** 13 × 6 cap_cmim units of 1.8 × 1.8 µm at a 3.62 µm pitch. The 44 active
  units (43 for C1, and C2 at column 6, row 2, well inside) are surrounded by a ring of 34 dummy
  units. Both plates of each dummy go to VSS, so LVS drops them. The Metal5 bottom plates are joined
  by tabs, C1 to C1 and dummy to dummy. C2's plate has no tab to its neighbours, and FB leaves it
  through a corner tab on Metal4. A TopMetal1 grid joins the top plates (inm), and inm leaves the
  array on TopMetal2 over the dummy ring. The pitch keeps every Via4 in a gap 0.81 µm from the MIMs.
- **R2.** rhigh 0.5 × 52 µm, drawn straight, between the array and the OTA.
- **OTA, rows 1 and 2.** The input pair is 8 units of 2 fingers (6/0.28 µm), ABBA over BAAB, with a
  dummy unit (all terminals on VSS) at each row end. Half of the tail (8 fingers) sits beside each
  row. The schematic keeps XM1, XM2 and XMT as single instances; LVS merges the units.
- **OTA, rows 3 and 4.** Row 3 holds the NMOS mirror, cascodes and bias, row 4 all PMOS in one well.
  Each row has one Metal3 track per net on each side, and Metal4 verticals join the tracks. Via1
  covers only the track end of each finger column, so that Metal2 columns do not run side by side.
- **Rd and Cd.** Rd (rhigh 0.5 × 11.5 µm, straight) stands left of rows 3 and 4, beside XMN3 and
  XMP3, so that OUT stays short. Cd lies over rows 3 and 4, and its Metal5 bottom plate (VSS)
  shields the OTA wiring.

### Checks

`signoff run signoff/kabrel_shaper.toml` (kind analog, corners tt, ss_cold and ff_hot), 2026-12-23 02:29 UTC:

| check | result |
|---|---|
| DRC (kit KLayout deck; density and antenna rules not run) | no violation |
| LVS | 67 devices and 7 ports match |
| pex (parasitics "c") | 279.7 fF of wiring |
| spec pulse_gain (block bench, extracted) | 7.88 at ff_hot, at least 7 |
| planted fault 2 | caught by lvs |
| verdict | SIGNOFF PASS |

### Extracted wiring

Each node's wiring capacitance to all other nets (extracted netlist), against the estimate that the
netlist carried before.

| node | extracted (fF) | largest parts (fF) | estimate Cw_* (fF) |
|---|---|---|---|
| inm | 32.2 | IN 14.6, VSS 12.3, VREF 1.9, xa 1.3, ta 1.2, FB 0.6 | 9 |
| IN | 31.2 | inm 14.6, VSS 13.9, FB 2.6 | 23 |
| OUT | 9.9 | xa 3.3, na 2.4, VSS 2.0 | 4 |
| FB | 6.6 | VSS 3.3, IN 2.6, inm 0.6 | 2 |
| nd | 10.3 | VSS 8.3 | 1 |
| xa | 33.8 | VDD 11.9, ta 9.0, VSS 3.8, OUT 3.3, vbp1 2.3 | 2 |
| xb | 40.7 | VDD 13.4, ta 11.4, VSS 5.9, cb 3.8, vbp1 2.5 | 2 |
| ta | 37.4 | VSS 12.8, xb 11.4, xa 9.0 | 2 |

- The 14.6 fF between inm and IN lies in parallel with C1 (221 fF), about 0.34 fF per unit. C2 sees
  0.6 fF in parallel, so C1/C2 is 41.0 in place of 43, and τ_HP is 12 % longer. The two partly cancel
  in the pulse gain.
- The fold and tail nodes carry most of the wiring. Their finger columns (Metal1 on every contact)
  run side by side with VDD, ta and VSS columns. OUT is the load that matters: 12 fF on OUT alone
  costs 5° of phase margin in the schematic.

### Extracted figures

Block bench (`benches/shaper_block.sp`, the spec row): a 25 mV step on IN in 1 ns through 50 Ω,
IB 10 µA from a bench source, VREF through 1 kΩ, 25 fF on OUT, FB joined to OUT.

| corner | peak, extracted (mV) | gain, extracted | gain, schematic without wire loads |
|---|---|---|---|
| tt | 268.8 | 10.75 | 11.40 |
| ss_cold | 314.5 | 12.58 | 13.38 |
| ff_hot | 197.0 | 7.88 | 8.34 |

Hand benches on the extracted netlist (`shaper_step.sp`, +30 mV, 15 fF; `shaper_loop.sp`), with the
schematic figures of the Results section (estimated wire loads) in brackets:

| corner | gain | settle (ns) | overshoot (%) | unity-gain (MHz) | phase margin (°) |
|---|---|---|---|---|---|
| tt | 10.43 (10.54) | 4.60 (4.26) | 4.7 (4.6) | 79.1 (86.5) | 68.6 (68.9) |
| ss_cold | 11.16 (11.40) | 6.38 (5.96) | 4.7 (4.5) | 57.6 (63.1) | 70.2 (71.0) |
| ss_hot | 10.16 (10.36) | 5.76 (5.36) | 3.8 (3.6) | 60.3 (66.1) | 72.9 (73.5) |
| ff_cold | 9.74 (9.73) | 6.14 (5.70) | 5.4 (5.6) | 104.7 (114.3) | 65.8 (65.7) |
| ff_hot | 8.50 (8.46) | 5.62 (5.20) | 5.7 (5.9) | 110.7 (121.1) | 65.5 (65.2) |

The channel's pulse and loops benches with this extracted netlist in place of the schematic
(`python3 tools/hand_run.py pulse CORNER FOLDER kabrel_shaper=build/extracted/kabrel_shaper.spice`,
live bias, CSA and discriminator), with the same benches on the schematic without wire loads
(`signoff sim signoff/kabrel.toml`, 2026-12-23) in brackets:

| corner | peak A (mV) | B/A | settle A (ns) | settle B (ns) | shaper PM (°) |
|---|---|---|---|---|---|
| tt | 229.3 (236.5) | 0.256 (0.257) | 8.07 (4.86) | 5.33 (4.93) | 72.8 (75.2) |
| ss_cold | 218.5 (228.6) | 0.248 (0.252) | 7.83 (7.29) | 8.45 (8.14) | – (80.0) |
| ss_hot | 197.1 (205.6) | 0.247 (0.248) | 6.99 (6.52) | 7.39 (6.99) | – (78.5) |
| ff_cold | 242.5 (246.1) | 0.259 (0.261) | 9.15 (7.90) | 6.28 (3.36) | – (71.1) |
| ff_hot | 210.8 (212.9) | 0.263 (0.266) | 7.63 (6.57) | 6.36 (4.91) | 65.7 (67.0) |

Every pulse row still holds with the drawn shaper (peak A at least 180 mV, B/A 0.225–0.275, settle
at most 10 ns), but the range-A settle at ff_cold is 9.15 ns, 0.85 ns inside the row. At tt the
range-A overshoot is 5.0 %, at the edge of the band, so the settle is the end of the overshoot hump.
The frames bench with the extracted shaper gives 0 wrong frames at ff_cold and at ss_hot (hand
runs, the other corners not run).

### Planted fault 2

`tests/faults/pair_unit_swapped.patch` draws unit XM1d of the common centroid with the B spec (gate
VREF, drain xb). XM1 then has 3 units and XM2 5. signoff applies it to a copy, runs `make layout`,
and lvs fails: XM1 is W = 48 µm in the schematic and 36 µm in the layout, XM2 48 and 60 µm.

### Layout traps

| trap | fix |
|---|---|
| The cap_cmim generator raises w and l to its own 2.0 µm minimum | wmin and lmin 1.8 given with the unit |
| Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and reads it back as plain poly | each rhigh cell's pSD copied onto both layers in the GDS (KLayout, in the script) |
| The kit's via drawing procedures read the box in internal units | units set to internal around each call |
| One generator cell per call, named by a hash of its parameters | each parameter set generated once, then placed with getcell |
| Minimum metal areas (M1.d to M4.d) at via stacks, short gate stubs, R2's end pads and the 0.4 µm wide XMNCT | pads of 0.4 × 0.4 µm, wider stubs, Metal1 extended below the narrow device |
| Anchored via coverage (+100) on the 0.4 µm XMNCT grows its Metal1 into the gate pad (M1.b) | full, centred coverage on devices under 1 µm wide |
| Tcl's expr turns the string "+30" into 30, which dropped the anchor and left the columns open (LVS) | coverage set outside expr |
| OUT routed across the rows and under Cd's bottom plate: 28 fF, ff_hot block gain 7.40 | Rd and the OUT vertical moved beside XMN3/XMP3: 12.0 fF, gain 7.90 (9.9 fF with the partial Via1) |
| inm rows of the TopMetal1 grid beside the dummy ring (inm 14.2 fF to VSS) | inner rows only (12.3 fF) |

## Known limits of this version

- **Overshoot at ff corners.** In range A the overshoot is 10.2–11.4 % at ff_hot and ff_cold. About
  3.7 % of it is the tail of the CSA's discharge slope, which a band-pass without pole-zero
  cancellation cannot remove. The settle is still 7.0–8.4 ns. Overshoot below 4 % would need the
  CSA's range-A discharge to be slower than about 150 ns at ff, or a pole-zero network that tracks
  the CSA's feedback device.
- **tt overshoot at the band edge.** The range-A overshoot at tt is 5.2 % with the present CSA, so the
  tt settle is 7.9 ns, not 4.9 ns. Rd l 11 µm brings it to 4.7 % (4.9 ns), but ff_cold then
  settles in 8.5 ns and the ss_hot peak drops by about 4 mV.
- **ENC cost.** The shorter τ_HP raises the channel's ENC at ff_hot from 69.3 to about 72 e⁻ (row
  80, stretch 60).
- **CSA load.** C1 is 221 fF, plus about 23 fF of bottom plate, on the CSA output (was 175 + 18 fF).
- **Pile-up.** A CR-RC shaper without pole-zero cancellation turns the CSA's discharge slope into a
  baseline shift of C1/C2·τ_HP·dV/dt. The shorter τ_HP makes that shift smaller than before. The
  frames bench gives 0 wrong frames at every corner.
- **Range ratio at ff_hot.** 0.266 (row 0.225–0.275; 0.265 with the previous shaper). The shaper's own B/A gain ratio is
  0.246–0.252.
- **Thin headroom margins.** XMP1/XMP2 have 20–33 mV over Vdsat at tt, ss_cold and ss_hot; XMP3
  has 27 mV at ss_hot. XMN4 (the diode side of the low-voltage mirror) sits at the triode edge at
  tt; that only lowers the mirror's accuracy.
- **Supply current.** 247.5 µA at tt, 2.5 µA under the budget.
- **Rd–Cd doublet.** A slow component (about 44 ns) of the same sign as the CSA-slope tail. It was not measured apart from that tail.
- **Area.** 4737 µm² drawn. Cd (28 × 28 µm) lies over the OTA; rows 1 to 3 leave about 25 µm of
  width free beside them (under Cd), which a second pass could fold in.
- **Extracted view.** The extracted block settles 0.3–0.4 ns later than the schematic with the
  estimated wire loads, and its loop crosses 8–10 % lower (see Layout). The channel benches of
  signoff/kabrel.toml still simulate the schematic, which now has no wire loads at all.
- **Not yet run.** The crossings table above was run on the previous version.
