# kabrel_disc — discriminator with built-in hysteresis

Continuous-time comparator for the kabrel channel, IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C).
OUT (DOUT) is high while INP > INN. In the channel, INP = VTH = 0.61 V and INN = sh_out (baseline 0.70 V,
about 0.40-0.47 V at a range-A hit), so DOUT rises once per hit.

Netlist: `ip/kabrel_disc.spice` (kit devices only: sg13_lv_nmos/pmos, three rhigh, one cap_cmim, Cw_* wire loads).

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
  1.4u x 14u). The gain A/B per input is 4.6 at ss_cold. A and B stay low-impedance and low-swing (R·C ~0.3 ns).
- **Stage 2:** pair XM21/XM22 (4u/0.3u) with PMOS diode loads, mirrored 1:1 into the rail-to-rail
  node O1 (XM8 from P1; XM7 → XM9/XM10 from P2). Then inverters to O2, OUT and O3. The first
  inverter has P/N = 1.2, so its trip sits below VDD/2 and O1 has less to rise on a hit.
- **Hysteresis:** switches XS1/XS2, driven by O3/O2, sink the current I_h (XMH) from the stage-1 load
  on the side that holds the present state. The input pair must tip its currents by I_h before the
  output flips, so the trips sit at about ±I_h/gm1. I_h copies (VDD − Vgs)/R (XRH, XMHD), not IB.
  IB from the beta multiplier rises 3x from ss_cold to ff_hot, and the resistor current falls
  against it at hot and ff corners, so the window stays at 15.9-23.4 mV.
- **Kickback:** A/B step by I_h·R (~50 mV) at each flip; the cascodes keep the pair drains still.

### Offset budget

The input offset is set by the pair and by stage 2 divided by the stage-1 gain. Split runs of the previous
sizes at ss_cold (48 seeds, mismatch left on one group at a time) gave:

| group | sigma (mV) |
|---|---|
| input pair XM1/XM2 | 2.4 (Pelgrom: 3.9 mV·um per device, 2.3 mV for 5.85 um2) |
| stage-1 loads XRA/XRB, 1u x 10u | 1.0 |
| stage-2 pair XM21/XM22 | 1.2 |
| stage-2 PMOS diodes and copies | 0.9 |
| output NMOS mirror XM9/XM10, 0.7u/0.3u | 2.3 |
| cascodes, switches, bias | 0.3 |

The pair alone nearly fills the 2.5 mV budget, and its area cannot grow because its gate is the
load on sh_out (about 4.5 fF per um2 of gate at any geometry, see below). The loads now have twice
the area, and the output mirror 2.1 times the area. Larger stage-2 parts, or a higher stage-1 gain, each cost delay
at 20 mV overdrive (see "What misses and why").

## Results

Block figures are from the hand benches (`python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER`,
ngspice-45, kit models), run 2026-12-23 between 02:53 and 03:13 UTC. Offsets are taken over the kit's
`mos_*_mismatch`, `res_*_mismatch` and `cap_*_mismatch` sections, one `.option seed=N` a sample
(`disc_offset.sp`, with the section names and `.temp` changed for each row). The centre is the
mean of the two trips. The firing trip is the one where OUT rises, which is what the channel's offset row measures.

| corner | offset sigma, centre (mV) | offset sigma, firing trip (mV) | samples | hysteresis (mV) | centre (mV) | tpd rise / fall, 20 mV (ns) | I(VDD) OUT low / high (uA) |
|---|---|---|---|---|---|---|---|
| tt      | 2.84 | 3.00 | 120 | 19.2 | −0.95 | 1.87 / 1.70 | 84.6 / 71.7 |
| ss_cold | 2.86 | 3.03 | 119 | 15.9 | −0.30 | 2.36 / 2.28 | 50.9 / 42.7 |
| ss_hot  | 2.97 | 3.07 | 120 | 16.6 | −0.25 | 2.04 / 2.00 | 79.9 / 70.2 |
| ff_cold | 2.80 | 3.00 | 120 | 22.6 | −1.35 | 1.69 / 1.44 | 108.5 / 90.9 |
| ff_hot  | 2.99 | 3.12 | 120 | 23.4 | −1.45 | 1.56 / 1.33 | 163.7 / 145.0 |
| tt, 1.08 V, 0 C  | 2.87 | 3.02 | 120 | 16.7 (mean) | −1.02 (mean) | | |
| tt, 1.08 V, 85 C | 3.00 | 3.11 | 120 | 17.5 (mean) | −1.00 (mean) | | |

- The static current at tt is 84.6 uA from VDD plus the 10 uA IB, which makes **94.6 uA** (budget 100 uA).
- Hysteresis and centre in the corner rows are from the nominal sweep (`disc_hyst.sp`), and the mismatch
  spread of the width is 1.1-1.6 mV sigma.
- Against the previous circuit with the same seeds and sections, the centre sigma went from 3.18 to 2.86 mV at ss_cold and
  from 3.13 to 2.87 mV at tt, 1.08 V, 0 C. With the MOS sections only, as the earlier figure was
  taken, it went from 3.83 to 3.53 mV (120 seeds), and from 4.61 to 4.26 mV on seeds 1-24.
- Delay at 20 mV overdrive, previous circuit: 1.84 / 2.30 / 1.97 / 1.69 / 1.57 ns (rise, same order).

### INN load (`disc_cin.sp`, AC at 100 MHz, INP = 0.61 V)

| corner | INN 0.70 V | 0.61 V | 0.48 V |
|---|---|---|---|
| tt      | 20.0 fF | 26.3 fF | 24.7 fF |
| ss_cold | 17.0 fF | 24.1 fF | 22.3 fF |
| ss_hot  | 23.3 fF | 25.8 fF | 24.5 fF |
| ff_cold | 20.3 fF | 27.5 fF | 25.5 fF |
| ff_hot  | 30.1 fF | 29.0 fF | 27.3 fF |

The previous circuit gives the same figures within 0.6 fF at each corner and level (31.3 fF at ff_hot and 0.70 V, where XM2 runs
at the edge of saturation). At 0.61 V the circuit is bistable, and the operating point holds whichever state it finds.

### Channel level (signoff, 2026-12-23)

- `signoff sim signoff/kabrel.toml frames pulse noise loops startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out /tmp/disc/all -j 2`
  (02:53 UTC). Every locked row is met at the five corners. Frames and 7.5 ns frames have 0 wrong frames, and startup 0.
  Recovery A/B is at most 8.28 / 7.99 ns, peak A at least 201.3 mV, range ratio 0.247-0.265, ENC at most 71.2 e−, PM at least 65.1°.
  Power at tt is 0.665 mW. The lead-in of the 7.5 ns run at ss_cold has 6 wrong frames, as with the previous discriminator.
- `signoff sim signoff/kabrel.toml offset --corner tt --out /tmp/disc/off` (02:56 UTC): sigma 4.82 mV at 0 C and
  5.15 mV at 85 C (30 samples, row 6 mV), against 5.1 / 5.6 mV before. The shaper baseline alone is 1.92 / 1.93 mV.

## What misses and why

- **Offset sigma is 2.8-3.0 mV at the centre** (budget 2.5 mV), and **the channel row is 4.8 / 5.2 mV**
  (design target 4 mV). The input pair alone is ~2.3 mV at the largest gate area that the sh_out load allows.
  What is left (stage 2 through a gain of 4.6, and the loads) is ~1.6 mV. Both parts have to shrink to reach 2.5 mV.
- **Delay at 20 mV overdrive is 1.6-2.4 ns** (target 1.5 ns), up to 0.07 ns slower than before at tt and ss.
  With the hysteresis, the input is only ~10 mV past the trip, so A−B builds at about gm1·10 mV/C_A
  (0.13 V/ns at ss_cold) and the slew of O1 dominates.
- **Slow ramp at ff_cold:** with the default maximum step, a 2 us ramp through the release trip stopped
  ngspice with 'timestep too small'. It runs with a 2 ns maximum step, as do the DC sweeps.
- **Block offset bench:** in about 1 seed in 40 the operating point of the bias block fails ('could not be simulated').
  These samples are dropped and counted (119 of 120 at ss_cold).

## Attempts that failed

| attempt | result | cause | what we kept |
|---|---|---|---|
| PMOS bleed (IB each side) into A/B with 2.8x R, NMOS clamp diodes A–B (gain ~13) | 3.6 ns at ss_cold (was 2.3) | τ = G·C_A/gm1 triples, and the held state at +20 mV (0.33 V) is beyond the clamp knee (~0.5 V), so A−B starts far from zero; bleed PMOS at the edge of saturation (Vsd 0.19 V) and +7 fF on A | no bleed |
| Bleed with 2.4x R, cascodes 4u, stage-2 pair 2u/0.4u | 3.2 ns at ss_cold | same cause; C_A rose from 19 to 24 fF (bleed drain) | no bleed |
| No bleed, R x1.5 or x2, clamp, smaller stage-2 pair (gain 7-9) | 2.91-3.06 mV at ss_cold, 2.75-2.95 ns | offset gain small against the delay cost | rejected |
| INP side of the pair as 3 x 3 (or 2 x 2) series-parallel units of XM2 (same W/L, 9x area; INN load up to +1.4 fF) | pair sigma 1.76 mV (2.07 mV) | systematic offset −5 to −12 mV that moves with corner (series units lose the short-channel boost of the single XM2; L = 0.8u still −3 to −9 mV) | rejected: ±3.6 mV threshold error over corners costs more margin than it saves |
| INP side as 3 parallel units, loads and cascodes ratioed 1:3 | INN load 30 fF at balance, 58 fF at 0.70 V | XM2 carries a quarter of the tail, so the tail bootstraps less of its Cgs; R_B = 3R_A drives XM2 into triode when fully switched | rejected |
| Larger pair (18u/0.45u, 10u/0.8u, 16u/0.6u, 24u/0.3u) | INN load up to 40-47 fF (was 31 fF) | gate load scales with area at ~4.5 fF/um2 whatever the shape | pair kept at 13u/0.45u |
| Hysteresis switches driven from P1/P2 (earlier feedback) | 0-4 mV hysteresis | loop gain of the analog steering is below 1, so there is no bistability | switches stay on O2/O3 |
| XS1 driven from O1 (R x2 variant) | 3.1 ns, window 14.1 mV at ss_cold | O1 loaded, steering partial | rejected |
| A second steered current from P1/P2 for gain (R x2 variant) | 3.6 ns at ss_cold | adds to the held swing | rejected |
| Cascodes 3u (less C_A) or R x1.2-1.43 | INN load at 0.70 V: 23-31 fF at tt and 38-53 fF at ff_hot (was 20 / 31 fF) | higher cascode Vgs and the larger drop starve XM2 of Vds, which goes into triode with a larger Cgd | cascodes 8u, R unchanged |
| Stage-2 diodes and copies 2u/0.4u | 4.6 → 4.1 mV (earlier) | +0.25 ns, and the third hit at 7.5 ns frames fired late | 1.4u/0.3u kept |

## Integration notes

- IB must be the kabrel_bias current. The tail (4 x IB) and stage 2 (1.75 x IB) scale with it. The hysteresis current comes from VDD through XRH.
- OUT is high while sh_out is below VTH − ~8-12 mV, and falls again once sh_out has recovered above VTH + ~8-10 mV.
