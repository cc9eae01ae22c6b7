# kabrel_shaper — active band-pass shaper

Second stage of the kabrel charge readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It takes the CSA output step (+Q/C_F, about +25 mV for 1000 e⁻ in range A), removes the CSA's DC
level and slow tail, and gives the discriminator a negative pulse below VREF. In the channel, with
the present CSA and discriminator, a 1000 e⁻ range-A hit gives 246 mV at tt, peaking 4.3 ns after
the hit starts (extracted shaper). At every locked corner it is back within ±5 % of the peak 8.0 ns
after the peak in range A and 6.9 ns after it in range B. Netlist: `kabrel_shaper.spice` (hand-written SPICE,
kit devices only).

## Ports (fixed order)

`.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS`

| Pin | Dir | Description |
|---|---|---|
| IN | in | CSA follower output. DC level anywhere in 0.2–0.9 V; it reaches the OTA only through C1 (load about 245 fF: 221 fF of C1 and its bottom plate) |
| OUT | out | Shaper output. Rests at VREF (+ offset); a hit drives it down. Load: discriminator input, 15–40 fF |
| FB | in | Return of the feedback network (C2 ∥ R2 to the summing node). The channel joins OUT to FB |
| VREF | in | Baseline reference, 0.70 V (1 kΩ source). Drives a gate only, so it takes no DC current |
| IB | in | 10 µA sourced by kabrel_bias. It ends in an NMOS diode of 2/3 unit (about 0.37 V at tt) |
| VDD, VSS | supply | 1.2 V nominal |

## Topology

- **Band-pass.** C1 is 43 equal cap_cmim units (1.8 × 1.8 µm, 5.15 fF each, separate instances,
  221 fF). It runs from IN to the OTA's − input. C2 is one unit of the same cap, in parallel with
  R2 (rhigh, w 0.5 µm, l 48 µm, 156 kΩ at tt), from FB to the same node. The + input is at VREF.
  Only C1 connects IN to the OTA, and there is no pole-zero network. The CSA's DC level and drift
  therefore never reach the baseline, which is VREF plus the OTA offset.
- **OTA.** NMOS-input folded cascode with a single-ended output through a low-voltage cascode NMOS
  mirror. OUT is the only high-impedance node.
  - IB ends in a diode of 2/3 of the unit NMOS (2.7/0.5 µm), so every mirror runs at 1.48× IB
    (see the sizing reasons).
  - Tail: 16 units, 237 µA at tt.
  - Input pair: XM1 and XM2, separate instances, drawn common-centroid. They run at the edge of
    weak inversion at 118 µA each, with gm/Id of about 18 (gm about 2.3 mS).
  - PMOS fold sources: 9 units, about 155 µA each. PMOS and NMOS cascodes carry about 37 µA.
  - The cascode gates come from stacks of a replica diode and a triode replica (XMPCB/XMPCT,
    XMNCB/XMNCT). These keep the headroom split across the corners.
  - All bias currents are mirrored from IB. The beta multiplier sets IB to n·U_T·ln K/R_rhigh, so
    the pair's gm follows 1/R, the same law as R2.
- **Damping network.** Rd (rhigh, w 0.5 µm, l 13 µm, 42.5 kΩ at tt) in series with Cd (cap_cmim
  28 × 28 µm, 1.18 pF) from OUT to VSS. Cd blocks DC, so no current flows at rest. Inside the pulse
  band Rd loads the OTA output to an in-band gain gm·Rd of about 105 (see the sizing reasons below).
  Rd is rhigh, so gm·Rd does not change across the corners.
- **Wire loads.** The netlist has none. The block is drawn, and its extracted netlist carries the
  wiring (280 fF in all, see Layout). The estimates it replaced (Cw_*, 45 fF) are compared there.

Transfer function, including the loss:

H(s) ≈ −(C1/C2)·sτ_HP / (1 + sτ_HP(1 + N/A) + s²Nτ_HP/ω_u)

where:
- τ_HP = R2·C2 ≈ 0.80 ns (1.16 ns at ss_cold, 0.48 ns at ff_hot; kit values of R2 and C2);
- N ≈ 51 is the noise gain, set by C1, C2, the pair's Cgg of about 28 fF and the wiring;
- ω_u = gm/C_OUT is the OTA's GBW with the load on OUT (discriminator, wiring, C2);
- A = gm·Rd.

## Sizing reasons

- **Recovery sets τ_HP.** The shaper has no pole-zero cancellation (a resistor across C1 would
  carry the CSA's 0.2–0.9 V DC level onto the baseline). The CSA's range-A discharge (time
  constant about 85 ns at ff corners, µs elsewhere) is a slope dV/dt on IN, and the band-pass turns
  a slope into a positive tail C1/C2·τ_HP·dV/dt that sits under the pulse's own overshoot. At
  ff_cold that tail was 4.4 % of the peak with τ_HP = 1.15 ns and the range-A settle 9.5–10.8 ns.
  τ_HP 0.87 ns brought the tail to about 3.7 %, and C1/C2 went 34 → 43 to buy back the peak.
- **Speed at the slow corners.** Every time constant of the shaper follows rhigh: τ_HP directly,
  and τ_LP through the pair's gm, because IB goes as 1/R. With a 160 µA tail the channel pulse at
  ss_cold ended about 1.4× later than at tt. DOUT then fell 11.8 ns after its frame's start at
  ss_cold (project row latest_fall, 9 ns). The mean of a band-pass output is zero, so at 30 %
  occupancy the baseline moves up by the hit rate times the pulse area C1/C2·τ_HP·ΔV. After the
  burst of four the next hit reached only 140–146 mV below VREF at ss (row least_excursion,
  162.5 mV). Two changes address this:
  - The IB diode is 2/3 of the unit NMOS, so every mirror runs 1.48× IB (tail 237 µA at tt). The
    higher gm with the same Rd leaves less loss (A = gm·Rd) and a wider loop. The peak grows, the
    pulse shortens at every corner, and its area does not change.
  - τ_HP is 0.80 ns (R2 l 48 µm, was 52 µm). This cuts the area and the tail by 8 %.

  Against the previous sizing in the same channel runs, the ss_cold latest fall goes from 11.8 to
  11.0 ns and the least excursion from 146 to 169 mV. At ss_hot they go from 10.6 to 10.0 ns and
  from 140 to 158 mV, and at tt from 9.5 to 8.9 ns and from 167 to 193 mV. The costs are power,
  ENC at ff_hot (68.9 → 75.8 e⁻) and headroom at ss_hot (see below and Known limits).
- **Damping.** Without the damping network (A ≈ 300) the two poles are complex, with
  ζ ≈ ½·√(ω_u·τ_HP/N) ≈ 0.5. With the loss, ζ ≈ ½·(1 + N/A)·√(ω_u·τ_HP/N). The CSA rises in
  about 1.5 ns at tt, fast enough to excite the poles. A ≈ 105 (Rd l 13 µm with the 1.48× current)
  overshoots 7.2 % in range A at tt in the channel and settles in 8.0 ns. Rd l 14.5 µm (less loss)
  gave 5 mV more peak but overshot past 5 % at ss_cold and settled in 10.0 ns there. More loss
  lowers the overshoot but lengthens the tail (it scales as τ_HP·(1 + N/A)) and costs peak.
- **Cd.** Rd·Cd ≈ 50 ns. Below 1/(Rd·Cd) the loss is gone, and the Rd–Cd doublet adds a slow
  component of the same sign as the tail. 1.18 pF settles 0.2–0.4 ns sooner at ff_cold than
  0.63 pF; 0.31 pF was 1.3 ns slower. Larger than 1.2 pF gains less than 0.1 ns.
- **Pulse gain.** The CSA's range-A rise costs ballistic deficit against τ_HP. C1/C2 = 43 gives
  a channel pulse gain of 9.7 at tt (7.8 at ff_hot, 10.3 at ss_cold). The smallest peak is 213 mV
  at ss_hot and ff_hot (row 180).
- **Noise cost.** The faster loop and the shorter τ_HP widen the noise band. The channel's ENC is
  60.4 e⁻ at tt and 75.8 e⁻ at ff_hot (row 80), against 57.1 and 68.9 e⁻ with the previous sizing
  and the same CSA. R2 l 44 µm would have cost another 2 e⁻ at ff_hot. The shaper's own output
  noise is about 4.2 mV rms at ff_hot, and R2's thermal noise (about kT/C2 at OUT) is its largest
  single part.
- **Why rhigh.** rhigh spreads ±25 % by corner and has a −2300 ppm/K TC, so τ_HP is about 1.45× at
  ss_cold and 0.6× at ff_hot. The pair's gm follows the same resistor, so gm·Rd (the damping) holds.
  An rppd R2 (about 480 µm) holds τ_HP over corners, but its end capacitance (about 20 fF at each
  end) adds to N and to C_OUT (doc/failures.md, kabrel_shaper).
- **Input pair.** W/L = 48/0.28 (8 fingers) keeps the pair near weak inversion (gm/Id 18 at tt,
  22 at ss_cold). Its WL of 13.4 µm² gives σΔVt ≈ 1.5 mV across the pair. The mirror (6/0.5 ×2) and
  the fold sources (90/0.35) are sized so that each adds less than 1 mV referred to the input.
- **Headroom at 1.08 V.** The PMOS fold source plus cascode must fit in VDD − VREF = 0.38 V.
  Both run wide, at Vdsat 0.13–0.18 V. The triode replica XMPCT splits the remaining margin. It is
  2 µm wide with the 1.48× current: at 1.5 µm XMP3 was 22 mV into triode at ss_hot.
- **Tail.** Saturated at ss_cold with the inputs at VREF: Vds 0.28 V, Vdsat 0.13 V.
- **Output swing.** OUT swings down to about 0.35 V linearly at 1.08 V. The 30 mV bench step at
  ss_cold (peak 404 mV) gives a gain of 13.47; the 7.5 mV step gives 13.37.

### Device sizes

The netlist gives a few words beside each device. The full reasons are these.

| device | size | reason |
|---|---|---|
| XC1_01–XC1_43 | cmim 1.8u × 1.8u each | C1, 43 units of 5.15 fF, separate instances so that each has its own mismatch draw. The same unit as C2 makes C1/C2 = 43 by count, chosen for a pulse gain of about 9 with τ_HP 0.87 ns on the CSA's ~1.5 ns rise. Bottom plate (MINUS) on the driven IN side |
| XC2 | cmim 1.8u × 1.8u | C2, one unit, bottom plate on the low-impedance FB side |
| XR2 | rhigh 0.5u/48u | see Sizing reasons (τ_HP) |
| XRD | rhigh 0.5u/13u | see Sizing reasons (damping); gm·Rd is about 100 with the 1.48× OTA current |
| XCD | cmim 28u × 28u | blocks DC, so OUT sources no current at rest. Rd·Cd ≈ 50 ns (44 ns with the earlier Rd, l 11.5 µm) keeps the doublet small and slow |
| XMB0 | 2.7u/0.5u | IB diode, 2/3 of the unit NMOS (4/0.5 µm), so every mirror runs at 1.48× IB for gm and speed at ss. L = 0.5 µm for output resistance and matching |
| XMR1, XMR2 | 4u/0.5u | one unit each: 14.8 µA into the PMOS reference diode and into the PMOS cascode-bias diode |
| XMPB | 10u/0.35u, 2 fingers | PMOS reference diode (14.8 µA from XMR1, 10 µA before the 1.48× diode), the unit PMOS (10/0.35 µm), wide so that the fold sources run at Vdsat ~0.13 V |
| XMPCB | 8u/0.28u, 2 fingers | cascode-bias diode, a replica of XMP3 (20 µm, 4 fingers at ~37 µA) at 15 µA, so vbp2 tracks the cascode's Vsg |
| XMPCT | 2u/0.35u | triode replica of the fold source (~1/4 W/L); splits the 0.38 V headroom at 1.08 V between fold source and cascode (see Headroom) |
| XMPR3 | 10u/0.35u, 2 fingers | one PMOS unit, 15 µA into the NMOS cascode-bias diode |
| XMNCB | 3.2u/0.28u | cascode-bias diode, a replica of XMN3 (8 µm, 2 fingers at ~37 µA) at 15 µA, so vbn tracks the cascode's Vgs |
| XMNCT | 0.4u/0.5u | triode replica of the mirror at 1/4 W/L; holds the mirror's Vds at about Vdsat plus a margin at every corner |
| XMT | 64u/0.5u, 16 fingers | tail, 16 NMOS units on the 2/3 diode = 237 µA, pair gm ~2.5 mS; 160 µA left the pulse 1.4× longer at ss_cold than at tt |
| XM1, XM2 | 48u/0.28u, 8 fingers | input pair (− and +), separate instances, common centroid in the layout. W/L 171 in weak inversion (118 µA each at tt, 80 µA with the earlier 160 µA tail). WL 13.4 µm² gives σΔVt ~1.1 mV per device |
| XMP1, XMP2 | 90u/0.35u, 18 fingers | fold sources, 9 PMOS units at ~155 µA (118 µA to the pair, ~37 µA to the cascode); WL 31.5 µm² for offset |
| XMP3, XMP4 | 20u/0.28u, 4 fingers | PMOS cascodes at ~37 µA, wide for a low Vdsat in the 0.38 V of headroom at 1.08 V; short L keeps the fold pole high |
| XMN3, XMN4 | 8u/0.28u, 2 fingers | NMOS cascodes at ~37 µA; Vdsat ~0.14 V, so OUT swings linearly down to ~0.36 V at 1.08 V |
| XMN5, XMN6 | 6u/0.5u, 2 fingers | mirror output and input (XMN6 is a diode through XMN4) at ~37 µA. W/L 12 raises Vgs for the low-voltage cascode; WL 3 µm², pole ~1.3 GHz |

## Channel figures (signoff sim, extracted shaper, 2026-12-23 03:50–03:55 UTC)

`signoff sim signoff/kabrel.toml frames pulse noise loops startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
after `make layout`: the whole channel at each corner, with this shaper's extracted view
(parasitics "c") and the schematic bias, CSA and discriminator of the same commit. There is one
1000 e⁻ hit per range. Settle runs from the peak to the last instant outside ±5 % of the peak
around the baseline.

| corner | peak A (mV) | peak B (mV) | B/A | settle A (ns) | settle B (ns) | overshoot A / B (% of peak) | CSA step A / B (mV) | pulse gain A / B |
|---|---|---|---|---|---|---|---|---|
| tt | 245.6 | 61.8 | 0.252 | 7.96 | 4.36 | 7.2 / 4.9 | 25.3 / 6.4 | 9.70 / 9.62 |
| ss_cold | 241.4 | 58.8 | 0.244 | 6.17 | 6.94 | 4.7 / 1.9 | 23.3 / 5.9 | 10.35 / 10.06 |
| ss_hot | 213.0 | 50.8 | 0.239 | 5.54 | 6.12 | 4.0 / 2.2 | 22.8 / 5.8 | 9.34 / 8.84 |
| ff_cold | 251.4 | 65.2 | 0.260 | 6.67 | 5.88 | 11.1 / 7.6 | 27.6 / 7.1 | 9.11 / 9.17 |
| ff_hot | 212.6 | 57.3 | 0.270 | 6.36 | 5.81 | 11.7 / 9.1 | 27.3 / 7.0 | 7.79 / 8.18 |

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frames: wrong frames, 10 ns / 7.5 ns frames | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| frames: least hit excursion below VREF (mV, row 162.5) | 192.5 | 169.2 | 157.9 | 203.3 | 179.3 |
| frames: latest DOUT fall after its frame's start (ns, row 9) | 8.93 | 11.02 | 9.99 | 7.65 | 7.21 |
| frames: channel power (mW) | 0.82 | 0.44 | 0.70 | 1.14 | 1.74 |
| startup: wrong frames | 0 | 0 | 0 | 0 | 0 |
| loops: shaper PM (°) / crossing (MHz) | 70.7 / 96 | 75.8 / 73 | 75.6 / 70 | 66.5 / 128 | 62.8 / 125 |
| noise: ENC (e⁻) | 60.4 | 54.0 | 58.4 | 63.2 | 75.8 |

The same run with the previous sizing (160 µA tail, R2 l 52 µm, Rd l 11.5 µm, 03:12 UTC) gave:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| peak A (mV) | 226.7 | 217.0 | 195.8 | 235.8 | 206.5 |
| settle A / B (ns) | 5.30 / 5.44 | 7.85 / 8.73 | 7.00 / 7.54 | 7.64 / 6.03 | 7.14 / 6.40 |
| least hit excursion (mV) | 167.0 | 145.7 | 140.4 | 183.4 | 168.2 |
| latest DOUT fall (ns) | 9.51 | 11.79 | 10.59 | 8.14 | 7.57 |
| wrong frames in 7.5 ns frames | 0 | 2 | 0 | 0 | 0 |
| ENC (e⁻) | 57.1 | 51.2 | 56.6 | 59.3 | 68.9 |
| channel power (mW) | 0.67 | 0.35 | 0.57 | 0.94 | 1.44 |

At ff corners the range-A overshoot (11–12 %) has two parts:
- An estimated 3–4 % is the tail of the CSA's discharge slope (C1/C2·τ_HP·dV/dt). It decays with
  the CSA's own time constant (about 85 ns) and stays inside the 5 % band.
- The rest is the band-pass's ringing hump, which has decayed into the band 6.4–6.7 ns after the
  peak.

In range B the CSA discharges about 4× more slowly, so the tail is under 1 %.

The margin run on 300 seeded frames (`python3 tools/margin.py ss_hot ss_cold -j 2`, which runs the
shaper's schematic, 2026-12-23 03:58 UTC) gives:

| corner | least hit excursion (mV) | latest DOUT fall (ns) | sigma_noise (mV) | errors per frame, offset toward / away (ppm) |
|---|---|---|---|---|
| ss_hot | 173.6 | 9.69 | 13.76 | 0.0003 / 0.021 |
| ss_cold | 191.9 | 10.79 | 14.57 | 7.4 / 0.009 |

With the previous sizing (same command on a copy of the previous commit, 03:59 UTC) the least hit
excursion was 154.9 mV at ss_hot and 164.5 mV at ss_cold, the latest fall 10.39 and 11.72 ns, and
the estimate 1.0 / 2.0 ppm (ss_hot) and 3540 / 48 ppm (ss_cold). The ss_cold figure came from an
empty frame that opened 79.7 mV below VREF on the previous pulse's tail. With this sizing the
deepest empty frame reaches 42.9 mV.

Crossings of the channel's pulse bench (`signoff sim crossings/kabrel_crossings.toml pulse --corner
ss_bcs_hot,ss_bcs_cold,ff_hot_lv`, shaper schematic, 2026-12-23 03:59 UTC):

| crossing | peak A (mV, row 180) | B/A | settle A / B (ns) |
|---|---|---|---|
| ss MOS, bcs passives, 85 °C, 1.08 V | 185.7 | 0.243 | 3.22 / 3.78 |
| ss MOS, bcs passives, 0 °C, 1.08 V | 221.7 | 0.263 | 5.24 / 3.58 |
| ff MOS, bcs passives, 85 °C, 1.08 V | 190.2 | 0.240 | 3.17 / 3.62 |

With the previous sizing (same command on a copy of the previous commit) the three cases gave
range-A peaks of 177.1, 204.9 and 184.3 mV.

## Results (hand benches, 2026-12-23 04:00 UTC, this version)

These runs are on the schematic, which has no wire loads. The extracted view's figures are under
Layout.

Benches are in `benches/hand/`, run by `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER).
The range-B step is `.param vstep=7.5m`.

How the benches drive the block:
- **IB.** The benches model IB as the bias block gives it: 10 µA at tt, scaled by T/300.15 K and
  by 1/R of a bench rhigh resistor. At ss_cold this gives 6.8 µA, at ff_hot 18.2 µA.
- **IN.** IN is a bench source through 50 Ω with the CSA shape: the integral of a 1.8 ns trapezoid
  with 100 ps edges, a 0.25 ns pole, and τ_F = 150 ns decay. IN rests at 0.5 V.
- **Load.** OUT carries 15 fF.
- **Settle time.** Measured from the peak to the last instant outside ±5 % of the peak around
  the baseline, over a window that runs 40 ns past the peak.

### Step (`shaper_step.sp`), range A (+30 mV at IN, 1000 e⁻)

| corner | baseline (mV) | peak below baseline (mV) | pulse gain | t_peak after hit start (ns) | settle (ns) | overshoot (% of peak) | I(VDD) incl. IB (µA) |
|---|---|---|---|---|---|---|---|
| tt | 699.3 | 355.7 | 11.86 | 2.89 | 3.24 | 4.7 | 384.2 |
| ss_cold | 699.4 | 404.0 | 13.47 | 3.31 | 4.46 | 4.0 | 244.2 |
| ss_hot | 698.9 | 345.6 | 11.52 | 3.17 | 4.08 | 3.3 | 385.8 |
| ff_cold | 699.3 | 320.8 | 10.69 | 2.59 | 4.48 | 6.1 | 466.4 |
| ff_hot | 698.3 | 263.9 | 8.80 | 2.59 | 4.38 | 8.8 | 707.7 |

The overshoot includes the tail from the bench CSA's τ_F = 150 ns. At this gain that tail is
about 2.5 % of the peak. The CSA's τ_F is about 85 ns at ff and 0.9–6 µs elsewhere; `.param tf=900n`
gives the tt case. This bench's fast CSA model (0.25 ns pole) and 15 fF load are the best case.
The channel figures above are the ones that count.

### Range B size (+7.5 mV) and linearity

| corner | peak (mV) | gain | B/A peak ratio | settle (ns) |
|---|---|---|---|---|
| tt | 89.54 | 11.94 | 0.252 | 3.26 |
| ss_cold | 100.25 | 13.37 | 0.248 | 4.52 |
| ss_hot | 86.77 | 11.57 | 0.251 | 4.30 |
| ff_cold | 80.44 | 10.72 | 0.251 | 4.42 |
| ff_hot | 69.56 | 9.27 | 0.264 | 4.20 |

### Loop (`shaper_loop.sp`)

The loop is broken between OUT and FB by Middlebrook double injection (voltage, then current), so
the loads stay in place on both sides. IN is driven through 50 Ω; OUT carries 15 fF.

| corner | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (°) | gain margin (dB) |
|---|---|---|---|---|
| tt | 50.7 | 119.8 | 67.3 | 31.1 |
| ss_cold | 50.6 | 90.4 | 69.9 | 30.7 |
| ss_hot | 43.5 | 87.4 | 74.2 | 33.9 |
| ff_cold | 52.4 | 156.6 | 63.5 | 30.5 |
| ff_hot | 49.5 | 161.9 | 62.3 | 33.4 |

The loop gain at ss_hot is lower than elsewhere because XMP3 sits near the triode edge there (see
Operating points). With the live discriminator on OUT and the extracted shaper, the channel loops
bench gives the shaper PMs of the table above (62.8–75.8°).

### Offset (`shaper_offset.sp`)

Setup: the kit's mos_ss_mismatch section with res_wcs and cap_wcs, 0 °C, 1.08 V, `.options seed=N`
for N = 1…20. One sample per run; the samples differ, and XM1's Vth differs from seed to seed.

| quantity | value |
|---|---|
| OUT − VREF, mean | −0.01 mV |
| σ | 1.56 mV (limit 2.5) |
| range | −2.82 … +2.47 mV |

The nominal (no mismatch) offset is −0.74 mV at tt and −0.62 mV at ss_cold. It comes from the
pair's Vds difference across the mirror.

### Noise (`shaper_noise.sp`)

This is the shaper's own output noise, with IN held by 50 Ω, integrated from 10 kHz to 10 GHz.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output noise (mV rms) | 3.75 | 3.32 | 3.50 | 3.81 | 4.23 |
| referred to a hit (e⁻; channel tt peak, 245.6 mV per 1000 e⁻) | 15.3 | 13.5 | 14.3 | 15.5 | 17.2 |

It adds in quadrature to the CSA's ENC. The channel noise bench gives 60.4 e⁻ at tt and 75.8 e⁻
at ff_hot.

### Operating points (`shaper_op.sp`)

At rest, inputs at VREF, loop closed. Margin = |Vds| − Vdsat (V). XMPCT and XMNCT are triode by
design.

| device | role | Id tt (µA) | margin tt | Id ss_cold (µA) | margin ss_cold | margin ss_hot | gm/Id tt |
|---|---|---|---|---|---|---|---|
| XMT | tail | 252.6 | 0.179 | 166.1 | 0.154 | 0.130 | 14.0 |
| XM1 / XM2 | input pair | 125.7 / 126.8 | 0.564 / 0.558 | 82.7 / 83.4 | 0.536 / 0.530 | 0.424 / 0.415 | 18.3 |
| XMP1 / XMP2 | fold sources | 158.3 / 159.0 | 0.023 / 0.029 | 100.1 / 100.6 | 0.020 / 0.025 | 0.025 / 0.034 | 12.5 |
| XMP3 / XMP4 | PMOS cascodes | 32.6 / 32.2 | 0.166 / 0.460 | 17.5 / 17.2 | 0.101 / 0.372 | 0.008 / 0.293 | 14.2 |
| XMN3 / XMN4 | NMOS cascodes | 32.6 / 32.2 | 0.256 / -0.029 | 17.5 / 17.2 | 0.329 / 0.064 | 0.184 / -0.088 | 15.7 |
| XMN5 / XMN6 | mirror | 32.6 / 32.2 | 0.144 / 0.124 | 17.5 / 17.2 | 0.126 / 0.112 | 0.185 / 0.155 | 12.5 |
| XMB0 | IB diode | 10.0 | 0.225 | 6.8 | 0.286 | 0.228 | 14.2 |
| XMPB / XMPR3 | PMOS reference | 19.6 / 19.5 | 0.328 / 0.314 | 12.8 / 12.3 | 0.381 / 0.241 | 0.326 / 0.099 | 12.7 |
| XMPCB / XMPCT | PMOS cascode bias | 17.7 | 0.358 / triode | 11.5 | 0.407 / triode | 0.359 / triode | 13.0 |
| XMNCB / XMNCT | NMOS cascode bias | 19.5 | 0.299 / triode | 12.3 | 0.354 / triode | 0.306 / triode | 13.8 |

Node voltages at tt: ta 0.328, xa 1.016, cb 0.402, na 0.305, vbp1 0.711, vbp2 0.513, vbn 0.726 V.
At ss_hot (1.08 V, 85 °C) XMP1 has 25 mV and XMP3 8 mV of margin.

Supply current at tt is 374 µA from VDD (the bench's 384 µA includes the 10 µA IB). This is over
the 250 µA block budget of the architecture; the channel's power at tt is 0.82 mW (row 1.4 mW).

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
- **R2.** rhigh 0.5 × 48 µm, drawn straight, between the array and the OTA.
- **OTA, rows 1 and 2.** The input pair is 8 units of 2 fingers (6/0.28 µm), ABBA over BAAB, with a
  dummy unit (all terminals on VSS) at each row end. Half of the tail (8 fingers) sits beside each
  row. The schematic keeps XM1, XM2 and XMT as single instances; LVS merges the units.
- **OTA, rows 3 and 4.** Row 3 holds the NMOS mirror, cascodes and bias, row 4 all PMOS in one well.
  Each row has one Metal3 track per net on each side, and Metal4 verticals join the tracks. Via1
  covers only the track end of each finger column, so that Metal2 columns do not run side by side.
- **Rd and Cd.** Rd (rhigh 0.5 × 13 µm, straight) stands left of rows 3 and 4, beside XMN3 and
  XMP3, so that OUT stays short. Cd lies over rows 3 and 4, and its Metal5 bottom plate (VSS)
  shields the OTA wiring.

### Checks

`signoff run signoff/kabrel_shaper.toml` (kind analog, corners tt, ss_cold and ff_hot), 2026-12-23 04:04 UTC:

| check | result |
|---|---|
| DRC (kit KLayout deck; density and antenna rules not run) | no violation |
| LVS | 67 devices and 7 ports match |
| pex (parasitics "c") | 279.5 fF of wiring |
| spec pulse_gain (block bench, extracted) | 8.94 at ff_hot, at least 7 |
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
| FB | 6.9 | VSS 3.6, IN 2.6, inm 0.6 | 2 |
| nd | 10.3 | VSS 8.3 | 1 |
| xa | 33.8 | VDD 11.9, ta 9.0, VSS 3.8, OUT 3.3, vbp1 2.3 | 2 |
| xb | 40.7 | VDD 13.4, ta 11.4, VSS 5.9, cb 3.8, vbp1 2.5 | 2 |
| ta | 37.4 | VSS 12.7, xb 11.4, xa 9.0 | 2 |

- The 14.6 fF between inm and IN lies in parallel with C1 (221 fF), about 0.34 fF per unit. C2 sees
  0.6 fF in parallel, so C1/C2 is 41.0 in place of 43, and τ_HP is 12 % longer. The two partly cancel
  in the pulse gain.
- The fold and tail nodes carry most of the wiring. Their finger columns (Metal1 on every contact)
  run side by side with VDD, ta and VSS columns. OUT is the load that matters: 12 fF on OUT alone
  costs 5° of phase margin in the schematic.

### Extracted figures

Block bench (`benches/shaper_block.sp`, the spec row): a 25 mV step on IN in 1 ns through 50 Ω,
IB 10 µA from a bench source, VREF through 1 kΩ, 25 fF on OUT, FB joined to OUT.

| corner | peak, extracted (mV) | gain, extracted | gain, extracted, previous sizing |
|---|---|---|---|
| tt | 303.8 | 12.15 | 10.75 |
| ss_cold | 354.0 | 14.16 | 12.58 |
| ff_hot | 223.4 | 8.94 | 7.88 |

Hand benches on the extracted netlist (`shaper_step.sp`, +30 mV, 15 fF; `shaper_loop.sp`), with the
schematic figures of the Results section in brackets:

| corner | gain | settle (ns) | overshoot (%) | unity-gain (MHz) | phase margin (°) |
|---|---|---|---|---|---|
| tt | 11.51 (11.86) | 7.12 (3.24) | 6.7 (4.7) | 102.1 (119.8) | 64.4 (67.3) |
| ss_cold | 12.81 (13.47) | 9.52 (4.46) | 6.0 (4.0) | 76.8 (90.4) | 66.5 (69.9) |
| ss_hot | 11.08 (11.52) | 4.46 (4.08) | 5.0 (3.3) | 75.3 (87.4) | 71.4 (74.2) |
| ff_cold | 10.58 (10.69) | 5.56 (4.48) | 8.1 (6.1) | 133.6 (156.6) | 61.1 (63.5) |
| ff_hot | 8.77 (8.80) | 5.24 (4.38) | 10.2 (8.8) | 139.3 (161.9) | 60.5 (62.3) |

This bench's fast CSA model (0.25 ns pole) excites the band-pass more than the channel's CSA does,
so its overshoot is higher than in the channel. The channel figures (the pulse bench, above) are
the ones that count: since the shaper is drawn, signoff/kabrel.toml simulates its extracted view.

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

- **Latest fall at ss.** DOUT falls 11.0 ns after its frame's start at ss_cold and 10.0 ns at
  ss_hot (row latest_fall, 9 ns; tt 8.9 ns). At ss_cold sh_out comes back to 77.5 mV below VREF
  about 8.5 ns after the hit starts, and DOUT falls about 1.5 ns later. Shorter τ_HP (R2 l
  36–44 µm) gains 0.3–1.1 ns at ss_cold but costs ENC, peak and range ratio at ff_hot, and the
  B/A ratio at ss_hot drops toward 0.225 because range B's CSA rises more slowly. A τ_HP that does
  not spread with rhigh, or a faster discriminator, is still needed.
- **Least excursion at ss_hot.** 157.9 mV on the frames bench's counted pattern (row 162.5 mV;
  173.6 mV over the 300 seeded frames of the margin run). It is the fourth hit of the burst. At
  ss_hot more OTA current no longer raises the peak (2× gave 187 mV against 213 mV at 1.48×),
  because the fold and cascode run out of headroom at 1.08 V and 85 °C.
- **Overshoot.** In range A the overshoot is 11–12 % at ff_hot and ff_cold and 7.2 % at tt. At
  ff an estimated 3–4 % of it is the tail of the CSA's discharge slope, which a band-pass without pole-zero
  cancellation cannot remove. The settle is still 8.0 ns at most (tt).
- **ENC cost.** The 1.48× current and the shorter τ_HP raise the channel's ENC at ff_hot from 68.9
  to 75.8 e⁻ (row 80, stretch 60) and at tt from 57.1 to 60.4 e⁻.
- **Supply current.** 374 µA at tt, over the architecture's 250 µA block budget (channel 0.82 mW
  at tt against the 1.4 mW row and the 0.75 mW design target).
- **CSA load.** C1 is 221 fF, plus about 23 fF of bottom plate, on the CSA output.
- **Pile-up.** A CR-RC shaper without pole-zero cancellation turns the CSA's discharge slope into a
  baseline shift of C1/C2·τ_HP·dV/dt. The frames bench gives 0 wrong frames at every corner, in
  10 ns and in 7.5 ns frames.
- **Range ratio.** 0.270 at ff_hot and 0.239 at ss_hot (row 0.225–0.275). A faster shaper moves
  both toward the limits.
- **Thin headroom margins.** XMP1/XMP2 have 20–34 mV over Vdsat at tt, ss_cold and ss_hot, and
  XMP3 has 8 mV at ss_hot; the loop gain at ss_hot is 43.5 dB (about 50 dB elsewhere). XMN4 (the
  diode side of the low-voltage mirror) is 29 mV into triode at tt and 88 mV at ss_hot; that
  only lowers the mirror's accuracy.
- **Rd–Cd doublet.** A slow component (about 50 ns) of the same sign as the CSA-slope tail. It was not measured apart from that tail.
- **Area.** 4737 µm² drawn. Cd (28 × 28 µm) lies over the OTA; rows 1 to 3 leave about 25 µm of
  width free beside them (under Cd), which a second pass could fold in.
- **Extracted view.** The extracted block's loop crosses 14–15 % lower than the schematic's (see
  Layout). signoff/kabrel.toml simulates the extracted view; tools/margin.py and the crossings
  configuration still simulate the schematic, which has no wire loads.
- **Not yet run.** The crossings other than the three in the table above (slow and cold at
  1.32 V, ff MOS with wcs passives) were not rerun with this version.
