# kabrel_disc — discriminator with built-in hysteresis

Continuous-time comparator for the kabrel channel, IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C).
OUT (DOUT) is high while INP > INN. In the channel, INP = VTH = 0.61 V and INN = sh_out (baseline 0.70 V,
about 0.47 V at a range-A hit), so DOUT rises once per hit.

Netlist: `ip/kabrel_disc.spice` (kit devices only: sg13_lv_nmos/pmos, three rhigh, one cap_cmim, Cw_* wire loads).

## Ports

`.subckt kabrel_disc INP INN OUT IB VDD VSS`

| pin | dir | description |
|-----|-----|-------------|
| INP | in  | non-inverting input (channel: VTH, 0.61 V, from the bench through 1 kOhm) |
| INN | in  | inverting input (channel: sh_out, 0.40-0.80 V); load 20-27 fF |
| OUT | out | CMOS output, high while INP > INN; drives 10 fF (counter + wire) |
| IB  | in  | 10 uA from kabrel_bias (IB_DISC); ends in the NMOS diode XMB |
| VDD, VSS | supply | 1.2 V nominal |

## Circuit

- **Stage 1 (preamp):** input pair XM1/XM2 (13u/0.45u, separate instances) on a 4 x IB tail, NMOS
  cascodes XMC1/XMC2 (gate VC = TAIL + Vgs(XMV), held by XCV), rhigh loads XRA/XRB (~14 kOhm).
  Gain A/B per input: 4.6 at ss_cold. The nodes A/B stay low-impedance and low-swing (R·C ~0.2 ns).
- **Stage 2:** pair XM21/XM22 (4u/0.3u) with PMOS diode loads, mirrored 1:1 into the rail-to-rail
  node O1 (XM8 from P1; XM7 → XM9/XM10 from P2). Then inverters to O2, OUT and O3.
- **Hysteresis:** switches XS1/XS2, driven by O3/O2, sink the current I_h (XMH) from the stage-1 load
  on the side that holds the present state. The input pair must tip its currents by I_h before the
  output flips, so the trips sit at about ±I_h/gm1.
  - I_h copies (VDD − Vgs)/R (XRH, XMHD), not IB. IB from the beta multiplier rises 3x from ss_cold
    to ff_hot; a copy of IB gave 15.6-27.2 mV. The resistor current falls against IB at hot and ff corners, so the window is 16.5-23.8 mV.
- **Why this topology:** the previous design (diode + cross-coupled PMOS load, "Allstot") parked the off-side
  latch node near VDD. At small overdrive that node had to slew ~0.45 V on a few uA before regeneration started:
  4.2 ns at 20 mV overdrive (ss_cold). The channel then missed closely spaced hits (startup bench at ss_cold, 7.5 ns frames).
- **Kickback:** A/B step by I_h·R (~50 mV) at each flip; the cascodes keep the pair drains still.

## Results (hand benches, ngspice-45, kit models, 2026-12-22)

### Channel level (`python3 tools/hand_run.py BENCH CORNER FOLDER`, live ip/ files with this netlist, 23:45-23:50)

| corner | peak A (mV) | ratio | settle A (ns) | settle B (ns) | frames wrong | frames 7.5 ns wrong | startup wrong |
|---|---|---|---|---|---|---|---|
| tt      | 232.0 | 0.256 | 4.90 | 4.89 | 0 | 0 | 0 |
| ss_cold | 223.4 | 0.250 | 7.25 | 7.98 | 0 | 0 | 0 |
| ss_hot  | 201.3 | 0.247 | 6.48 | 6.90 | 0 | 0 | 0 |
| ff_cold | 242.5 | 0.260 | 8.27 | 5.49 | 0 | 0 | 0 |
| ff_hot  | 210.2 | 0.265 | 6.93 | 5.76 | 0 | 0 | 0 |

- Frames at 7.5 ns (`--param tframe=7.5e-9`), ss_cold, same CSA/shaper files: previous discriminator 1 wrong frame
  (the third of three hits never fired), this one 0 (rerun 23:56).
- Loops: PM CSA A/B 74.3°/74.6° (tt), 72.9°/69.2° (ss_cold), 73.9°/70.8° (ff_hot); shaper 72.3°/76.9°/64.8°.
- Noise: ENC 58.9 / 53.3 / 70.6 e- (tt / ss_cold / ff_hot). Offset bench (tt, one sample): offset_mv = −9.9
  (the rising trip: half the hysteresis plus the −0.7 mV shaper baseline). Channel power at tt: 0.665 mW.

### Delay and current (`benches/hand/disc_delay.sp`, 10 fF load, IB from kabrel_bias)

| corner | tpd rise, 20 mV (ns) | tpd fall, 20 mV (ns) | previous design, rise (ns) | I(VDD) OUT low / high (uA) |
|---|---|---|---|---|
| tt      | **1.84** | 1.62 | 3.08 | 84.4 / 70.9 |
| ss_cold | **2.30** | 2.18 | 4.17 | 50.7 / 42.2 |
| ss_hot  | **1.97** | 1.89 | 3.95 | 79.7 / 69.5 |
| ff_cold | **1.69** | 1.37 | 2.37 | 108 / 89.9 |
| ff_hot  | **1.57** | 1.25 | 2.46 | 163 / 144 |

Static current at tt is 84.4 uA from VDD plus the 10 uA IB, which makes **94.4 uA** (budget 100 uA).

### Hysteresis (slow transient ramp of INN, 0.65 → 0.57 → 0.65 V in 2 us each way, max step 2 ns; trips as INN − INP)

| corner | OUT rises at | OUT falls at | width | centre |
|---|---|---|---|---|
| tt      | −10.65 mV | +9.00 mV | 19.6 mV | −0.8 mV |
| ss_cold | −8.27 mV | +8.27 mV | 16.5 mV | 0.0 |
| ss_hot  | −8.51 mV | +8.50 mV | 17.0 mV | 0.0 |
| ff_cold | −12.82 mV | +10.07 mV | 22.9 mV | −1.4 mV |
| ff_hot  | −13.49 mV | +10.21 mV | 23.7 mV | −1.6 mV |

### Offset (ss_cold, `mos_ss_mismatch`, `.option seed=1..24`, the centre of the two ramp trips)

- **Offset sigma = 4.6 mV** (24 samples, mean −0.4 mV). The previous design gave 3.2 mV with the same seeds and method.
  Channel: with the shaper's 1.64 mV, about 4.9 mV (row 6 mV).
- Hysteresis width over the same samples: 14.4-19.0 mV.
- Split runs (mm_ok=0 on the other devices): input pair 1.9 mV, stage 2 (pair and mirrors) 1.9 mV
  (2u/0.4u mirrors), cascodes, switches and bias 0.3 mV.
- Stage-2 mirror trade (same seeds): 1u/0.2u: 5.5 mV; 1.4u/0.3u: 4.6 mV (kept); 2u/0.4u: 4.1 mV,
  but 0.25 ns slower, and the third of three hits at 7.5 ns frames (ss_cold) fired past its frame.

### INN load (AC, 100 MHz, INP = 0.61 V)

| corner | INN 0.70 V | 0.61 V | 0.48 V |
|---|---|---|---|
| tt      | 20.1 fF | 26.3 fF | 24.7 fF |
| ss_cold | 23.4 fF | 26.5 fF | 24.1 fF |
| ff_hot  | 20.7 fF | 25.6 fF | 24.9 fF |

This is at or below the previous design: 25.2 / 25.8 / 26.5 fF at tt, and 37 fF at ss_cold, 0.70 V.

Commands: `python3 tools/hand_deck.py benches/hand/DECK.sp CORNER FOLDER` (it makes the deck's relative includes absolute, swaps corner_tt.inc for the corner's header, copies benches/hand/spiceinit to FOLDER/.spiceinit and runs ngspice in FOLDER), with DECK disc_delay, disc_hyst, disc_op or disc_offset.

## What misses and why

- **Delay at 20 mV overdrive is 1.6-2.3 ns** (target 1.5 ns). Most of it is the O1 slew: the stage-2 imbalance
  current (1.75 x IB tail) charging O1 from the rail to the inverter threshold. More stage-2 current would break the 100 uA budget.
- **Offset sigma is 4.6 mV** (target 3.2 mV). The preamp gain is only ~4.6, because the held side
  needs headroom (I_tail·R ≤ ~0.6 V at ff_hot), so the stage-2 mirror mismatch is divided by that gain.
  Larger mirrors lower the offset but slow O1. The channel row (6 mV) is met at about 4.9 mV.
- **Slow ramp at ff_cold:** with the default maximum step (tstop/50 = 88 ns), a 2 us ramp through the release trip
  stopped ngspice with 'timestep too small' (node INP). It runs with a 2 ns maximum step (`tran 1n 4.4u 0 2n`), as do
  the DC sweep (`disc_hyst.sp`: 22.5 mV) and every channel bench at ff_cold.

## Integration notes

- IB must be the kabrel_bias current. The tail (4 x IB) and stage 2 (1.75 x IB) scale with it. The hysteresis current comes from VDD through XRH.
- OUT is high while sh_out is below VTH − ~8-13 mV, and falls again once sh_out has recovered above VTH + ~8-10 mV.
