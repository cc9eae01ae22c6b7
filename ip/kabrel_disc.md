# kabrel_disc — discriminator with built-in hysteresis

Continuous-time comparator for the kabrel channel, IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C).
OUT (DOUT) is high while INP > INN. In the channel, INP = VTH = 0.61 V and INN = sh_out (baseline 0.70 V,
about 0.40-0.47 V at a range-A hit), so DOUT rises once per hit. It rises as sh_out reaches VTH and
falls once sh_out has recovered to VTH plus the hysteresis.

Netlist: `ip/kabrel_disc.spice` (kit devices only: sg13_lv_nmos/pmos, five rhigh, one cap_cmim, Cw_* wire loads).

## Ports

`.subckt kabrel_disc INP INN OUT IB VDD VSS`

| pin | dir | description |
|-----|-----|-------------|
| INP | in  | non-inverting input (channel: VTH, 0.61 V, from the bench through 1 kOhm) |
| INN | in  | inverting input (channel: sh_out, 0.40-0.80 V); load 17-30 fF |
| OUT | out | CMOS output, high while INP > INN; drives 10 fF (counter + wire) |
| IB  | in  | 10 uA from kabrel_bias (IB_DISC); ends in the NMOS diode XMB |
| VDD, VSS | supply | 1.2 V nominal |

## Circuit

- **Stage 1 (preamp):** input pair XM1/XM2 (13u/0.45u, separate instances) on a 4 x IB tail, NMOS
  cascodes XMC1/XMC2 (gate VC = TAIL + Vgs(XMV), held by XCV) and rhigh loads XRA/XRB (~14 kOhm,
  1.4u x 14u). The gain A/B per input is 4.6 at ss_cold, and R·C at A and B is about 0.4 ns there.
- **Stage 2:** pair XM21/XM22 (4u/0.3u) on 1.5 x IB with PMOS diode loads, mirrored 1:1 into O1
  (XM8 from P1; XM7 → XM9/XM10 from P2). The output mirror XM9/XM10 is long (0.8u/0.7u), so its low
  gm/I keeps its share of the offset small.
- **Output:** the first inverter XI1 has the resistor XRF (~70 kOhm) from its output O2 back to O1. The
  stage-2 output current flows through XRF, so O1 stays near the XI1 trip (0.17 V and 0.91 V at rest at
  ss_cold) instead of swinging rail to rail, and its impedance is XRF divided by the inverter's gain.
  O2 still comes within 35 mV of the rails at every corner, so XI2 draws no static current. XI2 (1.4u/2u, trip below
  VDD/2, so OUT falls sooner) drives OUT.
- **Hysteresis:** the switch XS1, driven by OUT, sinks the current I_h (XMH) from the stage-1 load A while
  OUT is high, which holds the fired state. While OUT is low no current is drawn, so the firing trip is the
  comparator's balance point, on VTH. The reset trip sits about I_h/gm1 beyond it, and the whole window
  lies on the reset side, where the falling edge needs it against noise. I_h (6.9 uA at tt) is 4.2 times
  the reference (VDD − Vgs)/R by size (XRH, XMHD), not a copy of IB. IB from the beta multiplier rises 3x
  from ss_cold to ff_hot, and the resistor current falls against it at hot and ff corners, so the window
  stays at 17.0-19.7 mV. With OUT low XMH rests in triode at no current. As OUT rises, the charge of HS is
  drawn from A, which pushes A the way of the decision. The switch needs full logic levels, so it sits on
  OUT. On O2, which moves gradually with the stage-2 current, the steering would start early and the
  window would shrink.
- **Kickback:** A steps by I_h·R (about 0.1 V at tt) at each flip and B stays; the cascodes keep the pair
  drains still.
- **Static current:** the tail (4 x IB), the stage-2 tail (1.5 x IB), the XRF current (1.5 x IB), the copy
  branch XM7/XM9 (1.5 x IB, while OUT is low), the I_h reference (I_h itself flows only while OUT is high),
  and about 2 uA into VC.

### Where the delay goes

On the channel's slowest tail (ss_cold, sh_out rising at 50 mV/ns through the reset trip, driven as a PWL
copy of sh_out from the frames run) the previous
circuit took 1.70 ns after sh_out crossed the trip. A − B crossed zero after 0.56 ns (stage 1,
R·C at A), O1 reached mid-rail after a further 0.69 ns, and the inverters took 0.46 ns. Driven from
ideal A/B sources, that stage 2 alone needed 1.08 ns to OUT even on a step, because O1 swung rail to rail
on the stage-2 current through two mirror poles. With O1 held near the XI1 trip the same tail takes
1.55 ns. Stage 1 is unchanged and is now the largest part; its R·C does not depend on the current,
and a lower R would lower both the gain (offset) and the drop that holds stage 2 fully switched at rest.

### Offset budget

The input offset is set by the pair and by stage 2 divided by the stage-1 gain. Split runs of the final
sizes at ss_cold (40 seeds, mismatch left on one group at a time with `mm_ok=0` on the others) gave:

| group | sigma (mV) |
|---|---|
| input pair XM1/XM2 | 2.55 |
| stage-1 loads XRA/XRB | 0.76 |
| stage-2 pair XM21/XM22 | 1.29 |
| stage-2 PMOS diodes and copies | 0.92 |
| output mirror XM9/XM10, 0.8u/0.7u | 1.20 |
| cascodes, switches, bias, inverters, XRF | 0.47 |

The split was run with the symmetric window that came before (stages 1 and 2 are unchanged). The groups
do not add up exactly, because the sample sigma of 40 seeds is good to about ±11 %.
The pair alone nearly fills the 2.5 mV budget, and its area cannot grow because its gate is the
load on sh_out (about 4.5 fF per um2 of gate at any geometry). Larger stage-2 parts, or a higher
stage-1 gain, each cost delay at 20 mV overdrive (see "What misses and why").

## Results

Block figures are from the hand benches (`python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER`,
ngspice-45, kit models), run 2026-12-23 at 08:51 and 10:06 UTC. Offsets are taken over the kit's
`mos_*_mismatch`, `res_*_mismatch` and `cap_*_mismatch` sections, one `.option seed=N` a sample
(`disc_offset.sp`, with the section names, `.temp` and `vdd` changed for each row), run 2026-12-23 between
09:17 and 09:48 UTC. Trips are INN − INP. The firing trip is the one where OUT rises, which is what the
channel's offset row measures. `disc_delay.sp` steps INN 20 mV either side of VTH ("from VTH"), which leaves
it only 1.3-2.5 mV past the reset trip. A copy of it with INN 20 mV beyond each trip gives "past the trip".

| corner | firing trip (mV) | reset trip (mV) | hysteresis (mV) | firing-trip sigma, 120 seeds (mV) | tpd rise / fall from VTH (ns) | tpd rise / fall past the trip (ns) | I(VDD) OUT low / high (uA) |
|---|---|---|---|---|---|---|---|
| tt      | 0.06  | 18.65 | 18.6 | 3.53 | 0.94 / 2.64 | 1.13 / 1.22 | 85.6 / 76.7 |
| ss_cold | 0.17  | 18.65 | 18.5 | 3.65 | 1.40 / 3.91 | 1.62 / 1.72 | 49.5 / 46.6 |
| ss_hot  | 0.76  | 17.75 | 17.0 | 3.70 | 1.15 / 2.80 | 1.35 / 1.44 | 78.2 / 72.8 |
| ff_cold | −0.14 | 19.55 | 19.7 | 3.45 | 0.75 / 2.53 | 0.91 / 0.99 | 118.2 / 98.7 |
| ff_hot  | 0.96  | 20.34 | 19.4 | 3.68 | 0.66 / 2.84 | 0.81 / 0.87 | 186.7 / 151.0 |
| tt, 1.08 V, 0 C  | 0.41 (mean) | | 16.5 (mean) | 3.59 | | | |
| tt, 1.08 V, 85 C | 1.12 (mean) | | 15.9 (mean) | 3.74 | | | |

- The static current at tt is 85.6 uA from VDD plus the 10 uA IB, which makes **95.6 uA** (budget 100 uA).
  With INN at the channel baseline (0.70 V) it is 86.7 uA from VDD. At ff corners and 20 mV from VTH the
  OUT-low current is higher than with the symmetric window (186.7 against 171.8 uA at ff_hot), because
  no I_h holds stage 1 fully switched. At the baseline it is lower there too (165.1 against 170.6 uA).
- Trips and hysteresis in the corner rows are from the nominal sweep (`disc_hyst.sp`), and the mismatch
  spread of the width is 1.1-1.8 mV sigma.
- The firing-trip sigma over 120 seeds reads higher than before (2.93-3.04 mV), and we find no cause
  for it in the circuit. The kit draws mismatch per instance in netlist order, so removing XS2 and XI3 re-drew every
  later device on the same seed. With XS2 kept as an unconnected dummy (the draws of the previous circuit),
  the firing trip equals the previous centre on every seed (sd of the difference 0.16 mV at tt and
  0.19 mV at ss_cold) and its sigma is 2.72 mV (tt) and 2.76 mV (ss_cold). The dummy moved no trip or delay
  by more than 0.01 mV or 0.01 ns, so it was left out. Over 400 seeds at ss_cold this circuit gives
  3.15 mV (seeds 121-400 alone 2.91 mV), and the previous one 3.03 mV at its firing trip and 2.83 mV at
  its centre. A 120-seed figure therefore moves by about 0.4 mV with the draw alone.
- Previous circuit (symmetric window, XS2 on B while OUT was low), same benches, 08:36-08:50 UTC: firing
  trip −8.8 to −11.8 mV, hysteresis 16.6-21.3 mV, delay from VTH 1.32 / 1.27 (tt), 1.85 / 1.82 (ss_cold),
  1.52 / 1.53 (ss_hot), 1.10 / 1.04 (ff_cold), 0.98 / 0.94 ns (ff_hot), past the trip 1.16 / 1.20,
  1.64 / 1.67, 1.37 / 1.42, 0.94 / 0.97, 0.82 / 0.86 ns, firing-trip sigma 2.93-3.04 mV (centre
  2.71-2.88 mV), 97.8 uA at tt.

### INN load (`disc_cin.sp`, AC at 100 MHz, INP = 0.61 V)

| corner | INN 0.70 V | 0.61 V | 0.48 V |
|---|---|---|---|
| tt      | 19.8 fF | 26.0 fF | 24.7 fF |
| ss_cold | 16.9 fF | 24.0 fF | 22.3 fF |
| ss_hot  | 22.4 fF | 25.7 fF | 24.3 fF |
| ff_cold | 20.1 fF | 27.4 fF | 25.5 fF |
| ff_hot  | 27.0 fF | 28.9 fF | 26.9 fF |

The previous circuit gave the same figures within 0.3 fF, except at 0.70 V at ss_hot (23.4 fF) and ff_hot
(29.9 fF), and 23.1 fF at ss_cold and 0.61 V. At 0.61 V the input sits on the firing trip, and the
operating point holds whichever state it finds.

### Channel level (2026-12-23)

- `signoff sim signoff/kabrel.toml frames pulse offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out /tmp/disc2/all -j 2`
  (08:53-09:13 UTC) and `signoff sim signoff/kabrel.toml noise loops startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out /tmp/disc2/all2 -j 2`
  (10:06-10:08 UTC), CSA and shaper from their drawn layouts. Every locked row is met at the five corners.
  Frames and 7.5 ns frames have 0 wrong counted frames, and startup 0. Peak A is at least 207.3 mV, range ratio
  0.233-0.268, recovery A/B at most 7.95 / 7.90 ns, ENC at most 72.4 e− (ff_hot), PM at least 63.9°. Power
  at tt is 0.821 mW (row 1.4 mW, at tt only). The offset row gives 4.18 mV at 0 C and 4.25 mV at 85 C
  (30 samples, largest over the corners, limit 6 mV), against 3.91 (0 C) and 3.98 mV (85 C) with the
  previous discriminator. The discriminator is the last
  block of the channel netlist, so only its own devices were re-drawn.
- The project rows against the previous discriminator (signoff, 07:00-07:12 UTC):

| corner | latest DOUT fall (ns), now / before | least hit excursion (mV), now / before |
|---|---|---|
| tt      | 9.35 / 9.15  | 186.5 / 185.7 |
| ss_cold | 11.61 / 11.34 | 165.3 / 163.7 |
| ss_hot  | 10.48 / 10.22 | 155.4 / 153.8 |
| ff_cold | 7.94 / 7.79  | 197.8 / 197.1 |
| ff_hot  | 7.50 / 7.34  | 172.4 / 172.4 |

  DOUT falls 0.15-0.27 ns later, because the reset trip moved from about VTH + h/2 to VTH + h on the
  pulse's tail. The lead-in of the 7.5 ns run has 5 wrong frames at ss_cold and 1 at ss_hot (pending
  frame_7p5ns_stretch).

### Model bench (2026-12-23)

`signoff sim signoff/kabrel.toml model --corner CORNER --out /tmp/disc2/m_CORNER`, one corner at a time. The
error rate is the 95 % upper bound over 1e6 frames, with the channel offset 3 sigma toward and away from VTH.

| corner | error_ppm, now / before | errors toward / away | missed / false / double | offset mean (mV) | offset sigma, 20 samples (mV) | hysteresis (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 20.7 / 87.6 | 0 / 13 | 13 / 0 / 0 | 0.90 | 4.20 | 18.56 |
| ss_hot  | 13.1 / 52.1 | 0 / 7  | 7 / 0 / 0  | 2.19 | 4.24 | 16.97 |
| tt      | 3.0 / 3.0   | 0 / 0  | 0 / 0 / 0  | 1.50 | 4.10 | 18.58 |

The runs took 09:49-09:53 (ss_cold), 09:54-09:58 (ss_hot) and 09:59-10:02 UTC (tt), and the previous
figures are the main branch's run of 08:25 UTC (offset mean −9.4 mV at ss_cold and −10.3 mV at tt then).
Every miss is a hit frame with no DOUT edge and the offset away from VTH (72 at ss_cold and 40 at ss_hot
before). The firing trip moved about 10 mV toward the baseline, and the 20-sample offset sigma rose from
3.47 to 4.20 mV at ss_cold with the re-drawn disc, which takes back 2.2 mV of it.

## What misses and why

- **Delay at 20 mV past the trip is 1.62 / 1.72 ns at ss_cold** (target 1.5 ns), and 1.35 / 1.44 ns at
  ss_hot. From VTH the rise now meets the target at every corner (1.40 ns at ss_cold), but the fall from
  VTH + 20 mV takes 2.5-3.9 ns, because that input is only 1.3-2.5 mV past the reset trip. A − B builds
  slowly through R·C at A (about 0.4 ns at ss_cold), and stage 2 then needs A − B of some tens of
  millivolts. More current buys little: a 1.35x stage-1 tail with R x0.75 and the same window gave 0.1 ns
  for 14 uA.
- **Offset sigma at the firing trip is 2.72-2.76 mV** on the previous circuit's draws, and 2.9-3.7 mV on
  this netlist's own draws (see Results), against a 2.5 mV budget. The input pair alone is ~2.5 mV at the
  largest gate area that the sh_out load allows, and stage 2 through a gain of 4.6 adds the rest.
- **Error rate in the model is 20.7 ppm at ss_cold and 13.1 ppm at ss_hot** (row 10 ppm). The misses are
  hits in long bursts with the offset away from VTH, where the pile-up has moved the baseline toward VTH.
- **Slow ramp at ff_cold:** with the default maximum step, a 2 us ramp through the release trip stopped
  ngspice with 'timestep too small'. It runs with a 2 ns maximum step, as do the DC sweeps.
- **Block offset bench:** in about 1 seed in 40 the operating point of the bias block fails ('could not be simulated').
  These samples are dropped and counted.

## Attempts that failed

| attempt | result | cause | what we kept |
|---|---|---|---|
| PMOS bleed (IB each side) into A/B with 2.8x R, NMOS clamp diodes A–B (gain ~13) | 3.6 ns at ss_cold (was 2.3) | τ = G·C_A/gm1 triples, and the held state at +20 mV (0.33 V) is beyond the clamp knee (~0.5 V), so A−B starts far from zero; bleed PMOS at the edge of saturation (Vsd 0.19 V) and +7 fF on A | no bleed |
| Bleed with 2.4x R, cascodes 4u, stage-2 pair 2u/0.4u | 3.2 ns at ss_cold | same cause; C_A rose from 19 to 24 fF (bleed drain) | no bleed |
| No bleed, R x1.5 or x2, clamp, smaller stage-2 pair (gain 7-9) | 2.91-3.06 mV at ss_cold, 2.75-2.95 ns | offset gain small against the delay cost | rejected |
| INP side of the pair as 3 x 3 (or 2 x 2) series-parallel units of XM2 (same W/L, 9x area; INN load up to +1.4 fF) | pair sigma 1.76 mV (2.07 mV) | systematic offset −5 to −12 mV that moves with corner (series units lose the short-channel boost of the single XM2; L = 0.8u still −3 to −9 mV) | rejected: ±3.6 mV threshold error over corners costs more margin than it saves |
| INP side as 3 parallel units, loads and cascodes ratioed 1:3 | INN load 30 fF at balance, 58 fF at 0.70 V | XM2 carries a quarter of the tail, so the tail bootstraps less of its Cgs; R_B = 3R_A drives XM2 into triode when fully switched | rejected |
| Larger pair (18u/0.45u, 10u/0.8u, 16u/0.6u, 24u/0.3u) | INN load up to 40-47 fF (was 31 fF) | gate load scales with area at ~4.5 fF/um2 whatever the shape | pair kept at 13u/0.45u |
| Hysteresis switches driven from P1/P2 (earlier feedback) | 0-4 mV hysteresis | loop gain of the analog steering is below 1, so there is no bistability | switches on logic nodes |
| XS1 driven from O1 (R x2 variant) | 3.1 ns, window 14.1 mV at ss_cold | O1 loaded, steering partial | rejected |
| A second steered current from P1/P2 for gain (R x2 variant) | 3.6 ns at ss_cold | adds to the held swing | rejected |
| Cascodes 3u (less C_A) or R x1.2-1.43 | INN load at 0.70 V: 23-31 fF at tt and 38-53 fF at ff_hot (was 20 / 31 fF) | higher cascode Vgs and the larger drop starve XM2 of Vds, which goes into triode with a larger Cgd | cascodes 8u, R unchanged |
| Stage-2 diodes and copies 2u/0.4u | 4.6 → 4.1 mV (earlier) | +0.25 ns, and the third hit at 7.5 ns frames fired late | 1.4u/0.3u kept |
| First inverter P/N 1.5u/0.5u (trip at VDD/2) | ramp −0.02 ns, rise +0.25 ns | O1 is slow over its whole swing, not only near the trip; the wider PMOS loads O1 | XRF holds O1 near the XI1 trip |
| Stage-2 tail x2, or halved | ramp −0.10 ns at 137 uA (tt); +0.47 ns | on the slow ramp stage 2 is limited by its input; halved, by the O1 slew | 1.5 x IB |
| Stage-1 tail x1.35, R x0.75, I_h x1.33 (same window) | −0.1 ns for +14 uA | R·C at A does not depend on the current | tail 4 x IB |
| PMOS diodes and copies 3u/0.3u (Vds for the stage-2 pair, which sits in triode) | ramp +0.16 ns | triode is not the limit (stage 2 alone is as fast at an A/B level of 0.70 V as at 0.87 V); more capacitance on P1/P2 | 1.4u/0.3u |
| Cross-coupled PMOS across the stage-2 diodes (0.5 and 0.8 of the diode) | ramp +0.36 / +0.52 ns | deeper held state, starved diodes | rejected |
| Bleed of 0.15-0.3 x IB into each stage-2 diode; common-mode resistor above XRA/XRB | no change | neither the off diode's recovery nor the A/B level sets the delay | rejected |
| Mirror 1:2 into O1 (XM8, XM10 doubled) | −0.06 ns for +17 uA; at equal power +0.3 ns | O1 capacitance and a slower P node | 1:1 |
| Smaller stage-2 pair (3u/0.3u) or mirrors (0.9u/0.2u, 0.6u/0.25u) | −0.05 to −0.1 ns | offset +0.15 mV and more | sizes kept |
| XRF with the switches still on O2/O3 | window 13.4 mV at ss_cold; with I_h +24 % the delay grows by 0.1-0.2 ns | O2 moves gradually, so the steering turns gradual | switches on OUT (and O3 then) |
| XRF 120 kOhm, or 47-59 kOhm | +0.2 ns; or O2 short of the rails at ss_cold, XI2 conducts (+1.2 to +5 uA at tt) | O1 impedance; O2 swing | ~70 kOhm |
| A third inverter after XI1 (stage-2 inputs swapped) | +0.1 ns at ss_cold | one more gate on a slow O2 | two inverters |
| Cascodes 5u | ramp −0.04 ns | INN load +2 fF at ss_hot, 0.70 V | 8u |
| R x0.87 or x1.15 with XRF | −0.1 ns but stage 2 not fully switched at rest (+4 uA), or +0.05 ns | drop and gain | R kept |
| Stage-1 tail 3.5 x IB, stage 2 1.58 x IB | offset 3.26 mV against 3.02 mV (40 seeds), window 25.2 mV at ff_hot | lower stage-1 gain | tail 4 x IB |
| Window on the reset side with I_h steered to VDD while OUT is low (XS2 drain on VDD, I_h doubled) | 92.6 uA from VDD at tt with OUT low, 102.6 uA with IB | twice I_h flows at rest | I_h switched off while OUT is low, XS2 and XI3 removed |


## Integration notes

- IB must be the kabrel_bias current. The tail (4 x IB) and stage 2 (1.5 x IB) scale with it. The hysteresis current comes from VDD through XRH.
- OUT rises once sh_out is below VTH (firing trip within −0.2 to +1.0 mV of it), and falls again once sh_out
  has recovered above VTH + 17-20 mV.
- OUT carries the gate of XS1 (about 0.5 fF) besides the 10 fF load.
