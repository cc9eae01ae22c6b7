# kabrel_shaper — active band-pass shaper

Second stage of the kabrel charge readout channel (IHP SG13G2, 1.2 V, 1.08–1.32 V, 0–85 °C).
It takes the CSA output step (+Q/C_F, about +26 mV for 1000 e⁻ in range A), removes the CSA's DC
level and slow tail, and gives the discriminator a negative pulse below VREF. In the channel, with
the present CSA and discriminator, a 1000 e⁻ range-A hit gives 242 mV at tt, peaking 4.5 ns after
the hit starts (extracted CSA and shaper, estimated wire loads). At every locked corner it is back
within ±5 % of the peak 7.9 ns after the peak in range A and 8.8 ns after it in range B. Netlist:
`kabrel_shaper.spice` (hand-written SPICE, kit devices only).

## Ports (fixed order)

`.subckt kabrel_shaper IN OUT FB VREF IB VDD VSS`

| Pin | Dir | Description |
|---|---|---|
| IN | in | CSA follower output. DC level anywhere in 0.2–0.9 V; it reaches the OTA only through C1 (load about 245 fF: 221 fF of C1 and its bottom plate) |
| OUT | out | Shaper output. Rests at VREF (+ offset); a hit drives it down. Load: discriminator input, 15–40 fF |
| FB | in | Return of the feedback network (C2 ∥ R2 to the summing node). The channel joins OUT to FB |
| VREF | in | Baseline reference, 0.70 V (1 kΩ source). Drives a gate only, so it takes no DC current |
| IB | in | 10 µA sourced by kabrel_bias. It ends in an NMOS diode of 0.59 unit (about 0.38 V at tt) |
| VDD, VSS | supply | 1.2 V nominal |

## Topology

- **Band-pass.** C1 is 43 equal cap_cmim units (1.8 × 1.8 µm, 5.15 fF each, separate instances,
  221 fF). It runs from IN to the OTA's − input. C2 is one unit of the same cap, in parallel with
  R2 (rhigh, w 0.5 µm, l 48 µm, 156 kΩ at tt), from FB to the same node. The + input is at VREF.
  Only C1 connects IN to the OTA, and there is no pole-zero network. The CSA's DC level and drift
  therefore never reach the baseline, which is VREF plus the OTA offset.
- **OTA.** NMOS-input folded cascode with a single-ended output through a low-voltage cascode NMOS
  mirror. OUT is the only high-impedance node.
  - IB ends in a diode of 0.59 of the unit NMOS (2.35/0.5 µm), so every mirror runs at 1.70× IB
    (see the sizing reasons).
  - Tail: 16 units, 294 µA at tt.
  - Input pair: XM1 and XM2, separate instances, drawn common-centroid. They run at the edge of
    weak inversion at 146 µA each, with gm/Id of about 17 (gm about 2.55 mS).
  - PMOS fold sources: 9 units, about 183 µA each. PMOS and NMOS cascodes carry about 37 µA.
  - The cascode gates come from stacks of a replica diode and a triode replica (XMPCB/XMPCT,
    XMNCB/XMNCT). These keep the headroom split across the corners.
  - All bias currents are mirrored from IB. The beta multiplier sets IB to n·U_T·ln K/R_rhigh, so
    the pair's gm follows 1/R, the same law as R2.
- **Damping network.** Rd (four rppd segments in series, each w 0.5 µm, l 20.5 µm, 42.2 kΩ in all
  at tt) in series with Cd (cap_cmim 28 × 28 µm, 1.18 pF) from OUT to VSS. Cd blocks DC, so no
  current flows at rest. Inside the pulse band Rd loads the OTA output to an in-band gain gm·Rd of
  about 107 at tt (see the sizing reasons below). Rd is rppd, which spreads less over the corners
  than rhigh (38.1–47.2 kΩ, kit values), so gm·Rd runs from 96 at ss_cold to 128 at ff_hot.
- **Wire loads.** The netlist has none. The block is drawn, and its extracted netlist carries the
  wiring (292 fF in all, see Layout). The estimates it replaced (Cw_*, 45 fF) are compared there.

Transfer function, including the loss:

H(s) ≈ −(C1/C2)·sτ_HP / (1 + sτ_HP(1 + N/A) + s²Nτ_HP/ω_u)

where:
- τ_HP = R2·C2 ≈ 0.80 ns (1.16 ns at ss_cold, 0.48 ns at ff_hot; kit values of R2 and C2);
- N ≈ 51 is the noise gain, set by C1, C2, the pair's Cgg of about 28 fF and the wiring;
- ω_u = gm/C_OUT is the OTA's GBW with the load on OUT (discriminator, wiring, C2, Rd's end
  capacitance);
- A = gm·Rd.

## Sizing reasons

- **Recovery sets τ_HP.** The shaper has no pole-zero cancellation (a resistor across C1 would
  carry the CSA's 0.2–0.9 V DC level onto the baseline). The CSA's range-A discharge (time
  constant about 85 ns at ff corners, µs elsewhere) is a slope dV/dt on IN, and the band-pass turns
  a slope into a positive tail C1/C2·τ_HP·dV/dt that sits under the pulse's own overshoot. At
  ff_cold that tail was 4.4 % of the peak with τ_HP = 1.15 ns and the range-A settle 9.5–10.8 ns.
  τ_HP 0.87 ns brought the tail to about 3.7 %, and C1/C2 went 34 → 43 to buy back the peak.
  τ_HP is 0.80 ns (R2 l 48 µm).
- **Speed at the slow corners.** Every time constant of the shaper follows rhigh: τ_HP directly,
  and τ_LP through the pair's gm, because IB goes as 1/R. The mean of a band-pass output is zero,
  so at 30 % occupancy the baseline moves up by the hit rate times the pulse area
  C1/C2·τ_HP·ΔV, and a pulse that ends late moves DOUT's fall late. The channel's latest DOUT fall
  is 11.59 ns at ss_cold and 10.45 ns at ss_hot (project row latest_fall, 9 ns), and its least hit
  excursion 160.5 and 154.4 mV (row least_excursion, 162.5 mV). The OTA current is set for this:
  - The IB diode is 0.59 of the unit NMOS, so every mirror runs 1.70× IB (tail 294 µA at tt). The
    higher gm gives a wider loop, and with Rd on rppd A = gm·Rd is lowest (the loss largest) where
    the OTA is slowest (see Damping). More current raises the peak and shortens the pulse at every
    corner; its area does not change.
  - The mirror ratio is bounded at both ends. A faster shaper loses less of range A, whose CSA rises later
    than range B's at ff_hot, so the range ratio B/A there rises toward the row's 0.275 (0.274 in
    the channel). A slower one leaves the late crest of the overshoot at ss_hot nearer the 5 %
    band (3.7 % in the channel).

  The costs are power, ENC at ff_hot and headroom at ss_hot (see below and Known limits).
- **Damping.** Without the damping network (A ≈ 300) the two poles are complex, with
  ζ ≈ ½·√(ω_u·τ_HP/N) ≈ 0.5. With the loss, ζ ≈ ½·(1 + N/A)·√(ω_u·τ_HP/N). The CSA rises in
  about 1.5 ns at tt, fast enough to excite the poles. A ≈ 107 at tt (Rd 42.2 kΩ, pair gm
  2.54 mS from `shaper_op.sp`) overshoots 6.7 % in range A at tt in the channel and settles in
  7.9 ns. Over the corners A is 96 at ss_cold, 108 at ss_hot, 116 at ff_cold and 128 at ff_hot
  (the pair's gm from `shaper_op.sp` times the kit's Rd). More loss lowers the overshoot but
  lengthens the tail (it scales as τ_HP·(1 + N/A)) and costs peak. At ss the overshoot is a late
  crest, 2.7 % of the peak at ss_cold and 3.7 % at ss_hot in the channel, and the settle time is
  sensitive to it (see Channel figures).
- **Cd.** Rd·Cd ≈ 50 ns. Below 1/(Rd·Cd) the loss is gone, and the Rd–Cd doublet adds a slow
  component of the same sign as the tail. 1.18 pF settles 0.2–0.4 ns sooner at ff_cold than
  0.63 pF; 0.31 pF was 1.3 ns slower. Larger than 1.2 pF gains less than 0.1 ns.
- **Pulse gain.** The CSA's range-A rise costs ballistic deficit against τ_HP. C1/C2 = 43 gives
  a channel pulse gain of 9.31 at tt (7.71 at ff_hot, 9.66 at ss_cold). The smallest peak is
  214.0 mV at ss_hot (row 180).
- **Noise cost.** The fast loop and the short τ_HP widen the noise band. The channel's ENC is
  58.3 e⁻ at tt and 76.6 e⁻ at ff_hot (row 80). The shaper's own output noise is about 4.7 mV rms
  at ff_hot, and R2's thermal noise (about kT/C2 at OUT) is its largest single part.
- **Why R2 is rhigh.** rhigh spreads ±25 % by corner and has a −2300 ppm/K TC, so τ_HP is about
  1.45× at ss_cold and 0.6× at ff_hot. This follows the CSA, whose output decays fastest at
  ff_hot. An rppd R2 (about 480 µm) holds τ_HP over corners, but its end capacitance (about 20 fF
  at each end) adds to N and to C_OUT (doc/failures.md, kabrel_shaper).
- **Why Rd is rppd.** The pair's gm follows 1/R_rhigh only in part, because gm/Id rises in the
  cold (17.4 at tt, 21.3 at ss_cold). An rhigh Rd of the same value at tt would be 56.3 kΩ at
  ss_cold and 27.9 kΩ at ff_hot, so A would be highest (about 117) at ss_cold, where the OTA is
  slowest and the late crest is largest, and lowest (about 93) at ff_hot. rppd holds Rd at
  38.1–47.2 kΩ over the corners, so the loss is larger at ss (less late overshoot) and smaller at
  ff and at the hot crossings with bcs passives (more peak there).
  Rd is four segments in series rather than one straight rppd of 83 µm. The model puts each
  segment's body capacitance half at each end, so OUT sees an eighth of the body's capacitance,
  and the drawn segments fit left of rows 3 and 4.
- **Input pair.** W/L = 48/0.28 (8 fingers) keeps the pair near weak inversion (gm/Id 17 at tt,
  21 at ss_cold). Its WL of 13.4 µm² gives σΔVt ≈ 1.5 mV across the pair. The mirror (6/0.5 ×2) and
  the fold sources (90/0.35) are sized so that each adds less than 1 mV referred to the input.
- **Headroom at 1.08 V.** The PMOS fold source plus cascode must fit in VDD − VREF = 0.38 V.
  Both run wide, at Vdsat 0.13–0.19 V. The triode replica XMPCT splits the remaining margin. It is
  2 µm wide. With the 1.70× current XMP3 sits 9 mV into triode at ss_hot at rest, and XMP1 has
  31 mV of margin there (see Operating points).
- **Tail.** Saturated at ss_cold with the inputs at VREF: Vds 0.27 V, Vdsat 0.13 V.
- **Output swing.** The 30 mV bench step at ss_cold (1.08 V) takes OUT down to 0.31 V (peak
  393.6 mV) with a gain of 13.12; the 7.5 mV step gives 13.04, so the output is still linear there.

### Device sizes

The netlist gives a few words beside each device. The full reasons are these.

| device | size | reason |
|---|---|---|
| XC1_01–XC1_43 | cmim 1.8u × 1.8u each | C1, 43 units of 5.15 fF, separate instances so that each has its own mismatch draw. The same unit as C2 makes C1/C2 = 43 by count, chosen for a pulse gain of about 9 with τ_HP 0.80 ns on the CSA's ~1.5 ns rise. Bottom plate (MINUS) on the driven IN side |
| XC2 | cmim 1.8u × 1.8u | C2, one unit, bottom plate on the low-impedance FB side |
| XR2 | rhigh 0.5u/48u | see Sizing reasons (τ_HP) |
| XRD1–XRD4 | rppd 0.5u/20.5u each, in series | Rd, 42.2 kΩ at tt (38.1–47.2 kΩ over the corners). See Sizing reasons (damping, why rppd); gm·Rd is about 107 at tt and 96–128 over the corners with the 1.70× OTA current. Four segments, so that OUT sees an eighth of the body's capacitance |
| XCD | cmim 28u × 28u | blocks DC, so OUT sources no current at rest. Rd·Cd ≈ 50 ns keeps the doublet small and slow |
| XMB0 | 2.35u/0.5u | IB diode, 0.59 of the unit NMOS (4/0.5 µm), so every mirror runs at 1.70× IB for gm and speed at ss. L = 0.5 µm for output resistance and matching |
| XMR1, XMR2 | 4u/0.5u | one unit each: 22.5 µA into the PMOS reference diode and 20.4 µA into the PMOS cascode-bias diode (tt, `shaper_op.sp`) |
| XMPB | 10u/0.35u, 2 fingers | PMOS reference diode (22.5 µA from XMR1), the unit PMOS (10/0.35 µm), wide so that the fold sources run at Vdsat ~0.17 V |
| XMPCB | 8u/0.28u, 2 fingers | cascode-bias diode, a replica of XMP3 (20 µm, 4 fingers at ~37 µA) at 20 µA, so vbp2 tracks the cascode's Vsg |
| XMPCT | 2u/0.35u | triode replica of the fold source (~1/4 W/L); splits the 0.38 V headroom at 1.08 V between fold source and cascode (see Headroom) |
| XMPR3 | 10u/0.35u, 2 fingers | one PMOS unit, 22 µA into the NMOS cascode-bias diode |
| XMNCB | 3.2u/0.28u | cascode-bias diode, a replica of XMN3 (8 µm, 2 fingers at ~37 µA) at 22 µA, so vbn tracks the cascode's Vgs |
| XMNCT | 0.4u/0.5u | triode replica of the mirror at 1/4 W/L; holds the mirror's Vds at about Vdsat plus a margin at every corner |
| XMT | 64u/0.5u, 16 fingers | tail, 16 NMOS units on the 0.59 diode = 294 µA at tt, pair gm ~2.55 mS |
| XM1, XM2 | 48u/0.28u, 8 fingers | input pair (− and +), separate instances, common centroid in the layout. W/L 171 in weak inversion (146 µA each at tt). WL 13.4 µm² gives σΔVt ~1.1 mV per device |
| XMP1, XMP2 | 90u/0.35u, 18 fingers | fold sources, 9 PMOS units at ~183 µA (146 µA to the pair, ~37 µA to the cascode); WL 31.5 µm² for offset |
| XMP3, XMP4 | 20u/0.28u, 4 fingers | PMOS cascodes at ~37 µA, wide for a low Vdsat in the 0.38 V of headroom at 1.08 V; short L keeps the fold pole high |
| XMN3, XMN4 | 8u/0.28u, 2 fingers | NMOS cascodes at ~37 µA; Vdsat ~0.14 V for the output swing |
| XMN5, XMN6 | 6u/0.5u, 2 fingers | mirror output and input (XMN6 is a diode through XMN4) at ~37 µA. W/L 12 raises Vgs for the low-voltage cascode; WL 3 µm², pole ~1.3 GHz |

## Channel figures (signoff run, extracted CSA and shaper, 2026-12-24 06:40–06:58 UTC)

`signoff run signoff/kabrel.toml -j 10` after `make layout`: the whole channel at each corner,
with the CSA's and this shaper's extracted views (parasitics "c"), the schematic bias and
discriminator of the same tree, and the channel's estimated wire loads between the blocks (sh_out
1.4 fF, csa_out 1.4 fF, IB_SH 4.0 fF; floorplan in ip/kabrel_channel.md). There is one 1000 e⁻
hit per range. Settle runs from the peak to the last instant outside ±5 % of the peak around the
baseline. Overshoot is the largest excursion past the baseline after the peak, in % of the peak,
and crest is when it occurs after the peak.

| corner | peak A (mV) | peak B (mV) | B/A | settle A (ns) | settle B (ns) | overshoot A / B (% of peak) | crest A (ns after peak) | CSA step A / B (mV) | pulse gain A / B |
|---|---|---|---|---|---|---|---|---|---|
| tt | 242.4 | 60.3 | 0.249 | 7.87 | 4.77 | 6.7 / 3.6 | 6.5 | 26.0 / 6.9 | 9.31 / 8.74 |
| ss_cold | 232.8 | 60.1 | 0.258 | 6.69 | 8.76 | 2.7 / 0.0 | 10.0 | 24.1 / 6.2 | 9.66 / 9.74 |
| ss_hot | 214.0 | 49.7 | 0.232 | 5.55 | 7.11 | 3.7 / 0.7 | 8.4 | 23.6 / 6.2 | 9.05 / 8.01 |
| ff_cold | 249.4 | 64.6 | 0.259 | 6.62 | 5.86 | 11.2 / 7.0 | 4.8 | 28.2 / 7.6 | 8.86 / 8.54 |
| ff_hot | 215.0 | 58.9 | 0.274 | 6.21 | 5.72 | 15.0 / 10.8 | 4.2 | 27.9 / 7.5 | 7.71 / 7.86 |

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| frames: wrong counted frames, 10 ns / 7.5 ns frames | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| frames: wrong lead-in frames, 10 ns / 7.5 ns frames | 0 / 0 | 0 / 5 | 0 / 1 | 0 / 0 | 0 / 0 |
| frames: least hit excursion below VREF (mV, row 162.5) | 187.2 | 160.5 | 154.4 | 203.1 | 181.1 |
| frames: latest DOUT fall after its frame's start (ns, row 9) | 9.33 | 11.59 | 10.45 | 7.91 | 7.49 |
| frames: channel power (mW) | 0.89 | 0.48 | 0.76 | 1.24 | 1.88 |
| startup: wrong frames | 0 | 0 | 0 | 0 | 0 |
| loops: shaper PM (°) / crossing (MHz) | 70.3 / 100 | 79.0 / 72 | 77.2 / 71 | 63.8 / 136 | 58.2 / 141 |
| noise: ENC (e⁻) | 58.3 | 52.0 | 56.1 | 60.7 | 76.6 |

At ff corners the range-A overshoot (11.2 % and 15.0 %) has two parts:
- An estimated 3–4 % is the tail of the CSA's discharge slope (C1/C2·τ_HP·dV/dt). It decays with
  the CSA's own time constant (about 85 ns) and stays inside the 5 % band.
- The rest is the band-pass's ringing hump. It crests 4–5 ns after the peak and is back in the
  band 6.2–6.6 ns after it, so it sets the settle at ff but does not lengthen it much.

At ss the overshoot is small, but it is a late crest (10.0 ns after the peak at ss_cold, 8.4 ns
at ss_hot), and recovery is sensitive to it: it grows by about 0.2 % of the peak per fF on OUT at
ss_cold. In range B the CSA discharges about 4× more slowly, so the tail is under 1 %.

The crossings of process, supply, temperature and passives outside the locked corners are in
doc/crossings.md.

## Results (hand benches, 2026-12-24 07:13 UTC, this version)

These runs are on the schematic, which has no wire loads. The extracted view's figures are under
Layout.

Benches are in `benches/hand/`, run by `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER), at tt, ss_cold, ss_hot, ff_cold and ff_hot.
The range-B step is a copy of `shaper_step.sp` with `.param vstep=7.5m`. The noise bench ran as a
copy with `.param peak_per_1000e=0.2424`, the channel's tt peak above.

How the benches drive the block:
- **IB.** The benches model IB as the bias block gives it: 10 µA at tt, scaled by T/300.15 K and
  by 1/R of a bench rhigh resistor. At ss_cold this gives 6.8 µA, at ss_hot 10.9 µA, at ff_hot
  18.2 µA.
- **IN.** IN is a bench source through 50 Ω with the CSA shape: the integral of a 1.8 ns trapezoid
  with 100 ps edges, a 0.25 ns pole, and τ_F = 150 ns decay. IN rests at 0.5 V.
- **Load.** OUT carries 15 fF.
- **Settle time.** Measured from the peak to the last instant outside ±5 % of the peak around
  the baseline, over a window that runs 40 ns past the peak.

### Step (`shaper_step.sp`), range A (+30 mV at IN, 1000 e⁻)

| corner | baseline (mV) | peak below baseline (mV) | pulse gain | t_peak after hit start (ns) | settle (ns) | overshoot (% of peak) | I(VDD) incl. IB (µA) |
|---|---|---|---|---|---|---|---|
| tt | 699.2 | 358.9 | 11.96 | 2.85 | 5.26 | 5.1 | 441.8 |
| ss_cold | 699.4 | 393.6 | 13.12 | 3.23 | 4.82 | 3.0 | 284.6 |
| ss_hot | 698.7 | 347.8 | 11.59 | 3.15 | 3.96 | 3.3 | 444.3 |
| ff_cold | 699.3 | 331.5 | 11.05 | 2.57 | 4.62 | 8.2 | 533.6 |
| ff_hot | 698.2 | 278.5 | 9.28 | 2.59 | 4.42 | 15.6 | 805.2 |

The overshoot includes the tail from the bench CSA's τ_F = 150 ns. At this gain that tail is
about 2.5 % of the peak. The CSA's τ_F is about 85 ns at ff and 0.9–6 µs elsewhere; `.param tf=900n`
gives the tt case. At tt the overshoot is 5.1 % of the peak, just outside the ±5 % band, so the
settle ends at the overshoot's return. This bench's fast CSA model (0.25 ns pole) and 15 fF load
are the best case. The channel figures above are the ones that count.

### Range B size (+7.5 mV) and linearity

| corner | peak (mV) | gain | B/A peak ratio | settle (ns) |
|---|---|---|---|---|
| tt | 91.29 | 12.17 | 0.254 | 3.18 |
| ss_cold | 97.78 | 13.04 | 0.248 | 4.88 |
| ss_hot | 87.61 | 11.68 | 0.252 | 4.28 |
| ff_cold | 83.90 | 11.19 | 0.253 | 4.56 |
| ff_hot | 75.27 | 10.04 | 0.270 | 4.24 |

### Loop (`shaper_loop.sp`)

The loop is broken between OUT and FB by Middlebrook double injection (voltage, then current), so
the loads stay in place on both sides. IN is driven through 50 Ω; OUT carries 15 fF.

| corner | loop gain at 1 kHz (dB) | unity-gain frequency (MHz) | phase margin (°) | gain margin (dB) |
|---|---|---|---|---|
| tt | 50.2 | 124.3 | 67.0 | 31.8 |
| ss_cold | 49.9 | 88.8 | 74.0 | 31.4 |
| ss_hot | 41.5 | 87.0 | 76.1 | 35.4 |
| ff_cold | 52.1 | 166.6 | 60.6 | 31.1 |
| ff_hot | 48.8 | 179.3 | 55.4 | 33.8 |

The loop gain at ss_hot is lower than elsewhere because XMP3 sits at the triode edge there (see
Operating points). With the live discriminator on OUT and the extracted shaper, the channel loops
bench gives the shaper PMs of the table above (58.2–79.0°).

### Offset (`shaper_offset.sp`)

Setup: the kit's mos_ss_mismatch section with res_wcs and cap_wcs, 0 °C, 1.08 V, `.options seed=N`
for N = 1…20 (20 copies of the deck, one seed each). One sample per run; the samples differ, and
XM1's Vth differs from seed to seed.

| quantity | value |
|---|---|
| OUT − VREF, mean | −0.04 mV |
| σ | 1.55 mV (limit 2.5) |
| range | −2.85 … +2.40 mV |

The nominal (no mismatch) offset is −0.76 mV at tt and −0.63 mV at ss_cold (`shaper_op.sp`). It
comes from the pair's Vds difference across the mirror.

### Noise (`shaper_noise.sp`)

This is the shaper's own output noise, with IN held by 50 Ω, integrated from 10 kHz to 10 GHz.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output noise (mV rms) | 3.80 | 3.21 | 3.41 | 3.98 | 4.66 |
| referred to a hit (e⁻; channel tt peak, 242.4 mV per 1000 e⁻) | 15.7 | 13.2 | 14.1 | 16.4 | 19.2 |

It adds in quadrature to the CSA's ENC. The channel noise bench gives 58.3 e⁻ at tt and 76.6 e⁻
at ff_hot.

### Operating points (`shaper_op.sp`)

At rest, inputs at VREF, loop closed. Margin = |Vds| − Vdsat (V). XMPCT and XMNCT are triode by
design.

| device | role | Id tt (µA) | margin tt | Id ss_cold (µA) | margin ss_cold | margin ss_hot | gm/Id tt |
|---|---|---|---|---|---|---|---|
| XMT | tail | 293.5 | 0.166 | 195.7 | 0.142 | 0.115 | 13.3 |
| XM1 / XM2 | input pair | 146.1 / 147.4 | 0.558 / 0.551 | 97.4 / 98.2 | 0.531 / 0.525 | 0.418 / 0.408 | 17.4 |
| XMP1 / XMP2 | fold sources | 183.0 / 183.7 | 0.030 / 0.036 | 117.3 / 117.9 | 0.025 / 0.031 | 0.031 / 0.041 | 11.9 |
| XMP3 / XMP4 | PMOS cascodes | 36.8 / 36.4 | 0.150 / 0.435 | 19.9 / 19.7 | 0.088 / 0.352 | -0.009 / 0.265 | 13.6 |
| XMN3 / XMN4 | NMOS cascodes | 36.8 / 36.4 | 0.235 / -0.042 | 19.9 / 19.7 | 0.311 / 0.053 | 0.161 / -0.100 | 15.1 |
| XMN5 / XMN6 | mirror | 36.8 / 36.4 | 0.158 / 0.137 | 19.9 / 19.7 | 0.139 / 0.124 | 0.201 / 0.167 | 11.9 |
| XMB0 | IB diode | 10.0 | 0.233 | 6.8 | 0.293 | 0.237 | 13.6 |
| XMPB / XMPR3 | PMOS reference | 22.5 / 22.3 | 0.334 / 0.279 | 14.9 / 14.3 | 0.387 / 0.212 | 0.333 / 0.060 | 12.0 |
| XMPCB / XMPCT | PMOS cascode bias | 20.4 | 0.365 / triode | 13.3 | 0.413 / triode | 0.367 / triode | 12.3 |
| XMNCB / XMNCT | NMOS cascode bias | 22.3 | 0.306 / triode | 14.3 | 0.361 / triode | 0.314 / triode | 13.2 |

Node voltages at tt: ta 0.320, xa 1.005, cb 0.411, na 0.324, vbp1 0.700, vbp2 0.491, vbn 0.755 V.
At ss_hot (1.08 V, 85 °C) XMP1 has 31 mV of margin and XMP3 is 9 mV into triode.

Supply current at tt is 432 µA from VDD (the bench's 441.8 µA includes the 10 µA IB). This is over
the 250 µA block budget of the architecture; the channel's power at tt is 0.89 mW (row 1.4 mW).

## Layout

`layout/kabrel_shaper.tcl` (helpers in `layout/common.tcl`) places the kit's sg13g2:: generator
cells and wires them with metal and vias. `make layout` runs it in Magic in batch mode with the
kit's magicrc and writes `build/layout/kabrel_shaper.gds`. The block is 58.85 × 82.1 µm (4831.6 µm²),
from (−9.55, −2.0) to (49.3, 80.1) in the cell. OUT and FB sit side by side on the left edge at
x −3.55, below the Rd segments, which stand 6 µm further out beside rows 3 and 4. The channel's
OUT-FB strap is therefore about 1 µm of Metal4, and the discriminator is placed to the left.

| Pin | Layer | Edge | Label box (µm) |
|---|---|---|---|
| IN | Metal4 | bottom | x 6.78–7.08, y −2.0 to −1.4 |
| OUT | Metal4 | left | x −3.55 to −2.95, y 23.45–23.75 |
| FB | Metal4 | left | x −3.55 to −2.95, y 22.70–23.00 |
| VREF | Metal4 | top | x 2.85–3.15, y 79.5–80.1 |
| IB | Metal4 | top | x 23.85–24.15, y 79.5–80.1 |
| VSS | Metal4 | top | x 47.35–47.65, y 79.5–80.1 |
| VDD | Metal3 | left | x 0.5–1.5, y 76.95–77.25 (PMOS row rail) |

![kabrel_shaper layout](../doc/kabrel_shaper_layout.png)

From the bottom up:

- **Capacitor array.** 13 × 6 cap_cmim units of 1.8 × 1.8 µm at a 3.62 µm pitch. The 44 active
  units (43 for C1, and C2 at column 6, row 2, well inside) are surrounded by a ring of 34 dummy
  units. Both plates of each dummy go to VSS, so LVS drops them. The Metal5 bottom plates are joined
  by tabs, C1 to C1 and dummy to dummy. C2's plate has no tab to its neighbours, and FB leaves it
  through a corner tab on Metal4. A TopMetal1 grid joins the top plates (inm), and inm leaves the
  array on TopMetal2 over the dummy ring, at column 1 to the pair and at column 11 to R2. The pitch
  keeps every Via4 in a gap 0.81 µm from the MIMs.
- **R2.** rhigh 0.5 × 48 µm, drawn straight between the array and the OTA, with its FB end on the
  left (x −0.8) and its inm end on the right (x 47.7). The inm end reaches the column 11 drop
  through 6.4 µm of Metal3, so inm has no wire near OUT, FB or IN.
- **FB route.** From C2's corner tab, FB runs up the gap between columns 6 and 7 on Metal4 (11 µm),
  then 26 µm to the left, 0.75 µm below R2, to R2's FB end and on to its pin. It runs below R2
  rather than over it, where it would couple to the inm end of the body. It runs 11 µm between C1
  plates, against 29 µm on the earlier route to the right edge.
- **OTA, rows 1 and 2.** The input pair is 8 units of 2 fingers (6/0.28 µm), ABBA over BAAB, with a
  dummy unit (all terminals on VSS) at each row end. Half of the tail (8 fingers) sits beside each
  row. The schematic keeps XM1, XM2 and XMT as single instances; LVS merges the units.
- **OTA, rows 3 and 4.** Row 3 holds the NMOS mirror, cascodes and bias, row 4 all PMOS in one well.
  Each row has one Metal3 track per net on each side, and Metal4 verticals join the tracks. Via1
  covers only the track end of each finger column, so that Metal2 columns do not run side by side.
- **Rd and Cd.** Rd is four straight rppd segments of 0.5 × 20.5 µm, standing left of rows 3 and 4
  at x −3.0, −5.0, −7.0 and −9.0 and joined end to end on Metal2. OUT enters the bottom end of the
  first segment, beside XMN3 and XMP3, so that OUT stays short. nd leaves from the bottom end of
  the fourth segment on TopMetal1 to Cd. Cd lies over rows 3 and 4, and its Metal5 bottom plate
  (VSS) shields the OTA wiring.
- **OUT route.** A Metal4 vertical at x 6.2 joins the OUT tracks of rows 3 and 4. A second one
  runs from the row 3 track under the first Rd segment's lower end down the left edge (x −2.75)
  to the OUT pin, which is 0.45 µm above the FB pin. It passes left of rows 1 and 2, because the
  vertical at x 6.2 carried down would run 23 µm beside the inm vertical (x 5.1), in parallel
  with C2.

### Checks

`signoff run signoff/kabrel_shaper.toml -j 2` (kind analog, corners tt, ss_cold and ff_hot), 2026-12-24 07:16 UTC:

| check | result |
|---|---|
| DRC (kit KLayout deck; density and antenna rules not run) | no violation |
| LVS | 70 devices and 7 ports match; area 4831.6 µm² |
| pex (parasitics "c") | 291.6 fF of wiring |
| spec pulse_gain (block bench, extracted) | 9.87 at ff_hot, at least 7 |
| planted fault 2 | caught by lvs |
| verdict | SIGNOFF PASS |

### Extracted wiring

Each node's wiring capacitance to all other nets (extracted netlist of the signoff run above),
against the estimate that the netlist carried before.

| node | extracted (fF) | largest parts (fF) | estimate Cw_* (fF) |
|---|---|---|---|
| inm | 33.7 | IN 14.7, VSS 13.6, VREF 1.9, xa 1.3, ta 1.2, FB 0.5 | 9 |
| IN | 30.4 | inm 14.7, VSS 14.0, FB 1.7 | 23 |
| OUT | 11.2 | xa 3.3, VSS 3.3, na 2.4 | 4 |
| FB | 6.2 | VSS 3.6, IN 1.7, inm 0.5 | 2 |
| nd | 11.0 | VSS 9.2 | 1 |
| xa | 33.8 | VDD 11.9, ta 9.0, VSS 3.8, OUT 3.3, vbp1 2.3 | 2 |
| xb | 40.7 | VDD 13.4, ta 11.4, VSS 5.9, cb 3.8, vbp1 2.5 | 2 |
| ta | 37.4 | VSS 12.7, xb 11.4, xa 9.0 | 2 |

- The 14.7 fF between inm and IN lies in parallel with C1 (221 fF), about 0.34 fF per unit. C2 sees
  0.6 fF in parallel (FB and OUT to inm), so C1/C2 is 40.9 in place of 43, and τ_HP is 12 % longer.
  The two partly cancel in the pulse gain.
- OUT and FB are one node in the channel, 17.4 fF with a strap of about 1 µm. With the earlier pins
  (OUT at the top, FB on the right edge) OUT was 9.9 fF and FB 6.9 fF, and the strap round the
  block added about 6.5 fF (107 µm of Metal4), 23.2 fF in all. The new OUT vertical adds 1.3 fF to
  OUT, and the second TopMetal2 drop adds 1.4 fF to inm. FB to IN falls from 2.6 to 1.7 fF.
- The fold and tail nodes carry most of the wiring. Their finger columns (Metal1 on every contact)
  run side by side with VDD, ta and VSS columns. OUT is the load that matters (see Extracted
  figures).
- Each Rd segment's body capacitance is split half to each of its ends by the model, so OUT sees
  an eighth of it. The three joints between the segments carry about 0.5 fF of wiring each.

### Extracted figures

Block bench (`benches/shaper_block.sp`, the spec row) in the signoff run above: a 25 mV step on IN
in 1 ns through 50 Ω, IB 10 µA from a bench source, VREF through 1 kΩ, 25 fF on OUT, FB joined to
OUT.

| corner | peak, extracted (mV) | gain, extracted |
|---|---|---|
| tt | 309.5 | 12.38 |
| ss_cold | 345.9 | 13.84 |
| ff_hot | 246.7 | 9.87 |

Hand benches on the extracted netlist of the signoff run above (`shaper_step.sp`, +30 mV, 15 fF;
`shaper_loop.sp`; copies of the decks that include it in place of ip/kabrel_shaper.spice, run by
`python3 tools/hand_deck.py` at the five corners, 2026-12-24 07:15 UTC), with the schematic figures
of the Results section in brackets:

| corner | gain | settle (ns) | overshoot (%) | unity-gain (MHz) | phase margin (°) |
|---|---|---|---|---|---|
| tt | 11.63 (11.96) | 7.10 (5.26) | 7.1 (5.1) | 104.9 (124.3) | 64.2 (67.0) |
| ss_cold | 12.48 (13.12) | 5.18 (4.82) | 4.3 (3.0) | 74.9 (88.8) | 70.6 (74.0) |
| ss_hot | 11.15 (11.59) | 4.36 (3.96) | 4.9 (3.3) | 74.5 (87.0) | 73.5 (76.1) |
| ff_cold | 10.95 (11.05) | 5.54 (4.62) | 10.4 (8.2) | 140.5 (166.6) | 58.2 (60.6) |
| ff_hot | 9.25 (9.28) | 5.18 (4.42) | 16.9 (15.6) | 152.6 (179.3) | 53.7 (55.4) |

The step bench joins FB to OUT at the block, so it has no strap. At tt the overshoot is 7.1 % of
the peak, outside the ±5 % band, so the settle ends at the overshoot's return (7.10 ns). At ss_hot
it is 4.93 %, just inside the band. The range-B step on the same netlist gives B/A ratios of
0.248–0.270.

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
| Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and rppd without EXTBlock, and reads them back as plain poly | each rhigh cell's pSD copied onto both layers, and each rppd cell's pSD onto EXTBlock, in the GDS (KLayout, in the script) |
| The kit's via drawing procedures read the box in internal units | units set to internal around each call |
| One generator cell per call, named by a hash of its parameters | each parameter set generated once, then placed with getcell |
| Minimum metal areas (M1.d to M4.d) at via stacks, short gate stubs, R2's end pads and the 0.4 µm wide XMNCT | pads of 0.4 × 0.4 µm, wider stubs, Metal1 extended below the narrow device |
| Anchored via coverage (+100) on the 0.4 µm XMNCT grows its Metal1 into the gate pad (M1.b) | full, centred coverage on devices under 1 µm wide |
| Tcl's expr turns the string "+30" into 30, which dropped the anchor and left the columns open (LVS) | coverage set outside expr |
| OUT routed across the rows and under Cd's bottom plate: 28 fF, ff_hot block gain 7.40 | Rd and the OUT vertical moved beside XMN3/XMP3: 12.0 fF, gain 7.90 (9.9 fF with the partial Via1) |
| inm rows of the TopMetal1 grid beside the dummy ring (inm 14.2 fF to VSS) | inner rows only (12.3 fF) |

## Known limits of this version

- **Latest fall at ss and tt.** DOUT falls 11.59 ns after its frame's start at ss_cold, 10.45 ns
  at ss_hot and 9.33 ns at tt (row latest_fall, 9 ns; ff_cold 7.91 ns, ff_hot 7.49 ns). Shorter
  τ_HP (a shorter R2) gains at ss_cold but costs ENC, peak and range ratio at ff_hot, and the B/A
  ratio at ss_hot drops toward 0.225 because range B's CSA rises more slowly. A τ_HP that does not
  spread with rhigh, or a faster discriminator, is still needed.
- **Least excursion at ss.** 154.4 mV at ss_hot and 160.5 mV at ss_cold on the frames bench's
  counted pattern (row 162.5 mV). At ss_hot more OTA current no longer raises the peak much,
  because the fold and cascode run out of headroom at 1.08 V and 85 °C (XMP3 is 9 mV into triode
  at rest there).
- **Overshoot.** In range A the overshoot is 15.0 % at ff_hot, 11.2 % at ff_cold and 6.7 % at tt.
  At ff an estimated 3–4 % of it is the tail of the CSA's discharge slope, which a band-pass without
  pole-zero cancellation cannot remove. The settle is still 7.9 ns at most in range A (tt) and
  8.8 ns in range B (ss_cold).
- **Late crest at ss_cold.** The overshoot's late crest grows by about 0.2 % of the peak per fF on
  OUT at ss_cold (2.7 % of the peak in the channel, so about 11 fF of margin by that slope). Past
  5 % the range-A settle at ss_cold would end after the crest, more than 10 ns after the peak
  (row 10 ns), so added load on OUT or sh_out must stay small.
- **ENC.** 76.6 e⁻ at ff_hot against the row's 80 (stretch 60), and 58.3 e⁻ at tt.
- **Supply current.** 432 µA at tt (`shaper_step.sp`'s 441.8 µA less the bench's 10 µA IB), over
  the architecture's 250 µA block budget (channel 0.89 mW at tt against the 1.4 mW row and the
  0.75 mW design target).
- **CSA load.** C1 is 221 fF, plus about 23 fF of bottom plate, on the CSA output.
- **Pile-up.** A CR-RC shaper without pole-zero cancellation turns the CSA's discharge slope into a
  baseline shift of C1/C2·τ_HP·dV/dt. The frames bench gives 0 wrong counted frames at every
  corner, in 10 ns and in 7.5 ns frames (the 7.5 ns lead-in: Channel figures, pending
  frame_7p5ns_stretch).
- **Range ratio.** 0.274 at ff_hot against the row's 0.275, and 0.232 at ss_hot (row
  0.225–0.275). A faster shaper moves both toward the limits.
- **Thin headroom margins.** XMP1/XMP2 have 25–41 mV over Vdsat at tt, ss_cold and ss_hot, and
  XMP3 is 9 mV into triode at ss_hot; the loop gain at ss_hot is 41.5 dB (about 50 dB elsewhere).
  XMN4 (the diode side of the low-voltage mirror) is 42 mV into triode at tt and 100 mV at ss_hot;
  that only lowers the mirror's accuracy.
- **Rd–Cd doublet.** A slow component (about 50 ns) of the same sign as the CSA-slope tail. It was
  not measured apart from that tail.
- **Area.** 4831.6 µm² drawn. Cd (28 × 28 µm) lies over the OTA; rows 1 to 3 leave about 25 µm of
  width free beside them (under Cd), which a second pass could fold in.
- **Channel wire loads.** The loads between the blocks in the channel netlist (sh_out 1.4 fF,
  csa_out 1.4 fF, IB_SH 4.0 fF) are floorplan estimates (ip/kabrel_channel.md), not extracted.
- **Extracted view.** The extracted block's loop crosses 14–16 % lower than the schematic's (see
  Layout). signoff/kabrel.toml simulates the extracted view; the hand benches of the Results
  section run the schematic.
- **Crossings.** At the seven crossings of doc/crossings.md (`signoff run
  crossings/kabrel_crossings.toml -j 4`, 2026-12-24 07:13-07:28 UTC) the smallest range-A peak is
  185.1 mV (ss MOS, bcs passives, 85 °C), the longest range-A settle 6.95 ns and the B/A ratio
  0.230-0.269.
