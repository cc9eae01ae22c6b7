# kabrel_disc — discriminator with built-in hysteresis

Continuous-time comparator for the kabrel channel, IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C).
OUT (DOUT) is high while INP > INN. In the channel, INP = VTH = 0.61 V and INN = sh_out, whose
baseline is 0.70 V and which falls to about 0.47 V on a range-A hit. So DOUT rises once per hit.

Netlist: `ip/kabrel_disc.spice`. It uses only kit devices (sg13_lv_nmos/pmos, one rhigh, one cap_cmim) and Cw_* wire-load estimates.

## Ports

`.subckt kabrel_disc INP INN OUT IB VDD VSS`

| pin | dir | description |
|-----|-----|-------------|
| INP | in  | non-inverting input (channel: VTH, 0.61 V, from the bench through 1 kOhm) |
| INN | in  | inverting input (channel: sh_out, 0.40-0.80 V); load 25-30 fF (table below) |
| OUT | out | CMOS output, high while INP > INN; drives 10 fF (counter + wire) |
| IB  | in  | 10 uA bias current sourced by kabrel_bias (IB_DISC); ends in an NMOS diode, VGS 0.36 V at tt, 0.39 V at ss_cold |
| VDD, VSS | supply | 1.2 V nominal |

## Circuit

- **Bias:** XMB is the diode for the 10 uA IB current. XMT mirrors it 6:1 into a 60 uA tail.
- **Input pair:** XM1/XM2 are separate matched instances, each 12u/0.5u with WL = 6 um².
  By Pelgrom, sigma(dVt) = 3.9 mV·um·sqrt(2/6) = 2.25 mV. The pair runs near weak inversion.
  Its area is set by the load it puts on sh_out, not by offset alone (see "Offset").
- **Cascodes XMC1/XMC2:** they hold the pair drains DA/DB still while the latch nodes A/B swing
  about 0.6 V at each flip.
  - Without them, that swing reached sh_out through XM2's gate-drain capacitance. Each firing
    kicked sh_out up by about 15 mV, and each reset kicked it again. This cost 6 % of the channel
    peak and doubled the recovery time (range A settle 12.3 ns against 6.0 ns now).
  - The cascode gate VC rides on the tail: XRV (about 100 kOhm) feeds about 2 uA into the diode XMV
    (0.3u/6u), whose source is TAIL. So VC = TAIL + Vgs(XMV), and the pair's Vds = Vgs(XMV) − Vgs(XMC).
    This is about 0.2 V, and it follows the corner and the common mode.
  - XCV (cmim, about 25 fF, VC to TAIL) holds VC on the tail while the cascodes' Cgd is kicked.
- **Hysteresis in the latch load:** each side has a PMOS diode (XMD, 3u/0.2u) and a cross-coupled
  PMOS (XMX, 3.95u/0.2u), so alpha = 1.32.
  - The load holds its state and flips when the ratio of the pair currents reaches about alpha.
    The trip points are therefore near ±n·U_T·ln(alpha).
  - With the cascodes, the pair's DIBL no longer eats into the hysteresis. So alpha drops from 1.6 to 1.32.
  - The hysteresis is roughly PTAT: 17.1 mV at ss_cold and 22.1 mV at ff_hot, centred in the 15-25 mV window.
  - Sensitivity: alpha 1.275 gives 18 mV and 1.35 gives 24.5 mV (tt, with 0.26u loads).
- **Load length:** the loads use L = 0.2 um, not the minimum. The kit's 2 nm dL mismatch on
  0.13 um loads gave about 2 mV of offset (a load-only mismatch run). At L = 0.26 um the offset
  is 2.8 mV, but the delay grows by 30 % and a closely spaced hit at ss_cold was missed (see failures).
- **Output stage:** XM8 mirrors the A-side current. XM7, XM9 and XM10 mirror the B-side
  current. Both drive the rail-to-rail node O1, and two CMOS inverters follow.

## Results (hand benches, ngspice-45, kit models, 2026-12-22)

### Channel level (`python3 tools/hand_run.py pulse|frames <corner> <folder>`, live ip/ files, 2026-12-22 22:50)

The previous discriminator (r1: no cascodes, 16u/0.6u pair, alpha 1.6) was run against the same CSA and shaper files:

| corner | disc | peak A (mV) | peak B (mV) | ratio | settle A (ns) | settle B (ns) | frames wrong |
|---|---|---|---|---|---|---|---|
| tt      | r1  | 219.1 | 57.3 | 0.262 | 12.3 | 6.11 | 0 (lead-in 0) |
| tt      | new | **234.4** | 59.3 | **0.253** | **6.00** | 6.26 | **0** (lead-in 0) |
| ss_cold | r1  | 201.1 | 52.5 | 0.261 | 15.8 | 9.34 | 1 (lead-in 6) |
| ss_cold | new | **219.1** | 54.2 | **0.247** | **9.27** | 9.86 | **0** (lead-in 3) |
| ff_hot  | r1  | 206.3 | 55.9 | 0.271 | 9.37 | 7.51 | 0 (lead-in 0) |
| ff_hot  | new | **220.6** | 57.5 | **0.261** | **8.31** | 3.77 | 0 (lead-in 0) |

The r1 miss at ss_cold came from the third of three back-to-back hits. That pulse dips only about
30 mV under VTH for about 1.5 ns, and the r1 latch (5.3 ns delay at 20 mV at ss_cold) did not flip in time.

Range B never crosses VTH, so only the linear INN load acts on it. With less load the shaper is
a little less damped, and B settles 0.15-0.5 ns later at tt and ss_cold.

Loops bench (tt, new disc): shaper PM 73.8° (UGF 84 MHz), CSA A/B PM 71.2°/69.9°. Noise bench (tt): ENC 59.1 e-.

Startup bench (10 us ramp, then the pattern 1 0 0 1 1 0 0 1 1 1 0 0):
- tt: wrong_frames = 0.
- ss_cold: wrong_frames = 1 with the new disc and 2 with r1. The miss is the second of two adjacent hits. Between them,
  sh_out rises above the reset trip (VTH + 8.5 mV) for only about 1.5 ns, and the latch does not reset in that time.
  So DOUT stays high, and the next hit makes no new edge.
Offset bench (tt, one sample, no mismatch): offset_mv = −11.3. This is the rising trip: half the
hysteresis plus the −0.7 mV shaper baseline.

### INN load (AC admittance, 100 / 300 MHz, tt, INP = 0.61 V through 1 kOhm, IB from kabrel_bias)

| INN (V) | 0.76 | 0.70 (baseline) | 0.63 | 0.59 | 0.55 | 0.48 (hit) |
|---|---|---|---|---|---|---|
| C new (fF) | 25.7 / 26.8 | 25.2 / 25.9 | 27.6 / 27.8 | 29.7 / 29.9 | 29.3 / 29.4 | 26.5 / 26.4 |
| C r1 (fF)  | 33.0 / 34.1 | 40.1 / 40.6 | 43.4 / 43.4 | 62.6 / 56.6 | 41.8 / 41.6 | 32.3 / 32.3 |

The conductance stays below 3 uS up to 300 MHz.

### Delay and current (`benches/hand/disc_delay.sp`)

INN steps with 50 ps edges from INP + vod to INP − vod (OUT rises) and back (OUT falls).
Delay is measured from the middle of the step to OUT = VDD/2. The load is 10 fF, and IB comes from kabrel_bias.

| corner | tpd rise, 20 mV (ns) | tpd fall, 20 mV (ns) | tpd rise, 100 mV (ns) | tpd fall, 100 mV (ns) | I(VDD) OUT low / high (uA) | IB (uA) |
|---|---|---|---|---|---|---|
| tt      | **3.08** | 3.02 | 1.05 | 0.98 | 70.8 / 55.8 | 10.0 |
| ss_cold | **4.17** | 4.18 | 1.71 | 1.60 | 39.3 / 33.0 | 6.33 |
| ss_hot  | **3.95** | 3.92 | 1.27 | 1.25 | 67.7 / 55.6 | 10.2 |
| ff_cold | **2.37** | 2.28 | 0.82 | 0.74 | 91.7 / 69.6 | 12.2 |
| ff_hot  | **2.46** | 2.39 | 0.71 | 0.66 | 148 / 112 | 19.4 |

Static current at tt is 70.8 uA from VDD plus the 10 uA IB, which makes **81 uA** (budget 100 uA).

### Hysteresis trip points (`benches/hand/disc_hyst.sp`)

Slow DC sweeps of INN (0.1 mV steps) in both directions. Trip points are given as INN − INP.

| corner | OUT rises at (INN falling) | OUT falls at (INN rising) | width | centre |
|---|---|---|---|---|
| tt      | −9.85 mV | +9.85 mV | 19.7 mV | 0.0 |
| ss_cold | −8.55 mV | +8.55 mV | 17.1 mV | 0.0 |
| ss_hot  | −10.35 mV | +10.15 mV | 20.5 mV | −0.1 mV |
| ff_cold | −9.45 mV | +9.45 mV | 18.9 mV | 0.0 |
| ff_hot  | −11.05 mV | +11.05 mV | 22.1 mV | 0.0 |

### Offset (`benches/hand/disc_offset.sp`)

Setup: ss_cold (1.08 V, 0 C), kit section `mos_ss_mismatch`, `.option seed=1..24`, one sample per run.
The sample offset is the centre of the two trip points.
- **Offset sigma = 3.16 mV** (24 samples, mean −0.75 mV). The block allocation is 2.5 mV.
  Against the channel row (6 mV), with the shaper's 1.64 mV, the channel total is about 3.6 mV.
- Hysteresis width over the same samples: 11.7-21.1 mV.
- Split runs, with mismatch switched off in one group (`mm_ok=0`), on the 0.13u-load variant:
  the pair alone gives 2.6 mV and the loads alone 2.0 mV.
- Pair-area trade (same loads and seeds):

  | pair | offset sigma | INN load | channel peak A at tt |
  |---|---|---|---|
  | 12u/0.5u | 3.16 mV | 25-30 fF | 234.4 mV |
  | 14u/0.5u | 2.94 mV | 29-34 fF | 232.6 mV |

  With 0.26u loads and the 12u/0.5u pair, sigma is 2.78 mV, but the delay is 4.0 ns at tt and one ss_cold frame is missed.

### Operating points, ss_cold (`benches/hand/disc_op.sp`)

INP = 0.61 V, IB = 6.33 uA, tail 34 uA.

| state | TAIL | VC | DA / DB | A / B | XM2 Vds / Vdsat | XMC2 Vds / Vdsat |
|---|---|---|---|---|---|---|
| INN = 0.70 V (baseline, OUT low) | 0.246 | 0.900 | 0.463 / 0.349 | 1.065 / 0.413 | 0.103 / 0.131 | 0.064 / 0.134 |
| INN = 0.48 V (hit, OUT high)     | 0.168 | 0.854 | 0.315 / 0.456 | 0.410 / 1.076 | 0.288 / 0.100 | 0.620 / 0.102 |

Near the trip point, all four input devices are saturated.

In the two settled states at ss_cold, the conducting side is at the edge of triode: its latch node
sits at 0.41 V, and XMC1 has 0.095 / 0.130 V at the hit. This is a quiescent state, so it costs
only some gain away from the trip.

Commands: run from the run folder with `.spiceinit` copied from `benches/hand/spiceinit`.
- Run `ngspice -b disc_delay.sp`, and likewise for `disc_hyst.sp`, `disc_op.sp` and `disc_offset.sp`.
- For corners, apply `sed "s/corner_tt/corner_<c>/"`.
- For the 100 mV column, apply `sed "s/.param vod=0.02/.param vod=0.1/"`.
- Channel level: `python3 tools/hand_run.py pulse tt /tmp/<folder>` (and frames, loops, offset).

## What misses and why

- **INN load is 25-30 fF. The target is 15 fF or less.**
  - The cascodes removed the Miller part and the kickback. The rest is the pair's own gate
    capacitance: Cgs to the tail, Cgb and the overlaps. This is about 4-5 fF per um² of gate in
    every state, and Cgb and the overlaps are not bootstrapped when XM2 is off.
  - A 15 fF load needs WL of about 3 um². That gives sigma(dVt) of about 3.2 mV from the pair alone, which is 4 mV or more with the loads.
  - A source-follower buffer does not help on this kit. An NMOS follower keeps Cgb and 20 % of
    Cgs because of the body effect, and it adds its own offset. A PMOS follower (n-well tied to
    the source) needs 0.5 V of Vsg on top of a 0.61 V input, and there is no headroom at 1.08 V.
  - At the channel level, a linear 20 fF load costs only about 2 % of the peak. The kickback was the real cost, and it is gone.
- **Offset sigma is 3.16 mV** against the 2.5 mV allocation. This is a trade against the INN load and the delay (table above).
- **Delay at 20 mV overdrive is 2.4-4.2 ns** (target 1.5 ns).
  - A 20 mV step goes only 10 mV past a ±10 mV trip. The latch then passes close to its fold
    point, where the off-side node is high impedance.
  - In the channel the overdrive is about 120 mV or more, and the delay there is 0.7-1.7 ns (100 mV column).
- **Back-to-back hits at ss_cold (startup bench: 1 wrong frame).** Small-overdrive speed matters when sh_out barely
  recovers between two adjacent hits.
  - Tried: a 7 × IB tail (+10 uA) gains only 6-8 % in delay, because the fold-point crawl dominates.
  - The real fixes are a shaper that recovers further before the next frame, or a latch with a fast small-signal path ahead of the hysteresis.
- **Range-B settle** is 0.15-0.5 ns slower than with the old discriminator, because the shaper sees less damping load. It is 9.86 ns at ss_cold.

## Integration notes

- IB must be the kabrel_bias current. Tail, delay and power all scale with it: the tail is 6 × IB.
- OUT is high while sh_out is below VTH − ~10 mV. It falls again once sh_out has recovered above VTH + ~10 mV.
- VTH (INP) sees the XM1 gate and almost no kickback, because DA is cascoded.
