# kabrel_disc — discriminator with built-in hysteresis

Continuous-time comparator for the kabrel channel, IHP SG13G2, 1.2 V (1.08-1.32 V, 0-85 C).
OUT (DOUT) is high while INP > INN. In the channel, INP = VTH = 0.61 V and INN = sh_out, whose
baseline is 0.70 V and which falls to about 0.48 V on a range-A hit. So DOUT rises once per hit.

Netlist: `ip/kabrel_disc.spice`. It uses only kit devices (sg13_lv_nmos/pmos) and Cw_* wire-load estimates.

## Ports

`.subckt kabrel_disc INP INN OUT IB VDD VSS`

| pin | dir | description |
|-----|-----|-------------|
| INP | in  | non-inverting input (channel: VTH, 0.61 V, from the bench through 1 kOhm) |
| INN | in  | inverting input (channel: sh_out, 0.40-0.76 V) |
| OUT | out | CMOS output, high while INP > INN; drives 10 fF (counter + wire) |
| IB  | in  | 10 uA bias current sourced by kabrel_bias (IB_DISC); ends in an NMOS diode, VGS 0.36 V at tt, 0.39 V at ss_cold |
| VDD, VSS | supply | 1.2 V nominal |

## Circuit

- **Bias:** XMB is the diode for the 10 uA IB current. XMT mirrors it 6:1 into a 60 uA tail.
- **Preamp:** XM1/XM2 are the NMOS input pair, drawn as separate matched instances, each
  16u/0.6u with WL = 9.6 um². By Pelgrom, sigma(dVt) = 3.9 mV·um·sqrt(2/9.6) = 1.8 mV.
  The pair runs near weak inversion.
- **Hysteresis in the preamp load:** each side has a PMOS diode (XMD, 3u/0.13u) and a
  cross-coupled PMOS (XMX, 4.8u/0.13u), so alpha = 1.6.
  - The load holds its state and flips when the ratio of the pair currents reaches about
    alpha. The trip points are therefore near ±n·U_T·ln(alpha), less the DIBL of the pair
    (the drain on the off side sits near VDD). That gives ±10 mV at tt.
  - The hysteresis is roughly PTAT because the pair is in weak inversion: 16 mV at 0 C, 20 mV at 27 C, 26 mV at 85 C with ff.
  - Sensitivity to alpha: 1.5 gives 13 mV, 1.6 gives 19.6 mV, 1.7 gives 25.6 mV (tt).
- **Output stage:** XM8 mirrors the A-side current. XM7, XM9 and XM10 mirror the B-side
  current. Both drive the rail-to-rail node O1, and two CMOS inverters follow.
- **Offset:** the latch decides the trip point, so mismatch in the output stage does not
  shift it. The input offset comes from the pair and from the alpha ratio of the loads.

## Results (hand benches, ngspice-45, kit models, 2026-12-22)

IB comes from kabrel_bias in every bench, as in the channel, so the tail follows the bias corner:
IB is 6.3 uA at ss_cold and 19.4 uA at ff_hot. OUT is loaded with 10 fF. INP is 0.61 V through 1 kOhm.

### Delay (`benches/hand/disc_delay.sp`)

INN steps with 50 ps edges from INP + vod to INP − vod (OUT rises) and back (OUT falls).
Delay is measured from the middle of the step to OUT = VDD/2.

| corner | tpd rise, 20 mV (ns) | tpd fall, 20 mV (ns) | tpd rise, 100 mV (ns) | tpd fall, 100 mV (ns) | I(VDD) OUT low / high (uA) | IB (uA) |
|---|---|---|---|---|---|---|
| tt      | **2.72** | 2.48 | 1.06 | 0.99 | 66.9 / 56.9 | 10.0 |
| ss_cold | **3.38** | 3.26 | 1.65 | 1.57 | 39.0 / 33.8 | 6.33 |
| ss_hot  | **3.22** | 3.02 | 1.22 | 1.20 | 65.4 / 56.7 | 10.2 |
| ff_cold | **2.22** | 1.97 | 0.82 | 0.76 | 84.9 / 70.7 | 12.2 |
| ff_hot  | **2.44** | 2.17 | 0.69 | 0.64 | 135 / 114 | 19.4 |

Static current at tt is 66.9 uA from VDD plus the 10 uA IB, which makes **77 uA** (budget 100 uA).

### Hysteresis trip points (`benches/hand/disc_hyst.sp`)

Slow DC sweeps of INN (0.1 mV steps) in both directions. Trip points are given as INN − INP.

| corner | OUT rises at (INN falling) | OUT falls at (INN rising) | width | centre |
|---|---|---|---|---|
| tt      | −9.85 mV (INN = 0.6002 V) | +9.75 mV (0.6198 V) | 19.6 mV | −0.05 mV |
| ss_cold | −7.95 mV | +7.95 mV | 15.9 mV | 0.0 |
| ss_hot  | −10.2 mV | +10.1 mV | 20.2 mV | −0.05 mV |
| ff_cold | −10.1 mV | +10.1 mV | 20.1 mV | 0.0 |
| ff_hot  | −13.1 mV | +13.1 mV | **26.1 mV** | 0.0 |

### Offset (`benches/hand/disc_offset.sp`)

Setup: ss_cold (1.08 V, 0 C), kit section `mos_ss_mismatch`, `.option seed=1..24`, one sample per run.
The sample offset is the centre of the two trip points.
- The samples differ: IB and v_ib vary from seed to seed (0.3847-0.3941 V), and so do both trip points.
- **Offset sigma = 2.2 mV** (24 samples, mean +0.73 mV, range −4.7 to +4.45 mV). The spec is ≤ 2.5 mV.
- Hysteresis width over the same samples is 11.9-21.8 mV, because mismatch between the loads moves the two trips apart.

### Operating points, ss_cold (`benches/hand/disc_op.sp`)

INP = 0.61 V, IB = 6.33 uA.

| state | tail node | XMT Vds / Vdsat | XM2 Vds / Vdsat | XM1 Vds / Vdsat | A / B |
|---|---|---|---|---|---|
| INN = 0.70 V (baseline, OUT low) | 0.273 V | 0.273 / 0.129 | 0.159 / 0.125 | 0.789 / 0.102 | 1.062 / 0.432 V |
| INN = 0.48 V (hit, OUT high)     | 0.192 V | 0.192 / 0.129 | 0.883 / 0.100 | 0.233 / 0.125 | 0.425 / 1.075 V |

The tail stays saturated in both states. At baseline, XM2 has 34 mV of margin.

Input capacitance at INN (tt, 100 MHz AC): 40 fF at the 0.70 V baseline and 35 fF at 0.50 V. It is lower near the trip point.

Commands: run from the run folder with `.spiceinit` copied from `benches/hand/spiceinit`.
- Run `ngspice -b disc_delay.sp`, and likewise for `disc_hyst.sp`, `disc_op.sp` and `disc_offset.sp`.
- For corners, apply `sed "s/corner_tt/corner_<c>/"`.
- For the 100 mV column, apply `sed "s/.param vod=0.02/.param vod=0.1/"`.

## What misses and why

- **Delay at 20 mV overdrive misses at every corner:** 2.2-3.4 ns against the 1.5 ns spec.
  - With a hysteresis of ±10 mV, a 20 mV step goes only 10 mV past the trip point. The
    latch then passes close to its fold point. There, node A on the off side is high
    impedance, because its diode is off and the current flows in the saturated cross
    device. So A crawls through 0.85-0.75 V before it regenerates.
  - Tried without success: smaller loads and output mirrors (delay went from 6 ns to 2.7 ns),
    a larger tail, and a resistor between A and B to limit the swing (it removes the
    hysteresis before it speeds things up). At equal hysteresis the delay stays 2.7-2.8 ns.
  - A hysteresis current steered by the output, with plain diode loads, gave a 10 mV
    systematic offset from the finite gain of the output stage.
  - In the channel the overdrive is about 130 mV (sh_out peaks at 0.48 V against 0.61 V).
    The delay there is 0.7-1.65 ns over the corners (100 mV column), which fits easily in the 10 ns frame.
- **Hysteresis at ff_hot is 26.1 mV**, just above the 15-25 mV window. It is PTAT because the pair runs in weak inversion.
- **Mismatch:** with mismatch at ss_cold the hysteresis width spreads to 11.9-21.8 mV.

## Integration notes

- IB must be the kabrel_bias current. Tail, delay and power all scale with it: the tail is 6 × IB.
- Shaper-like ramp check in the run folder (not a listed bench): INN runs 0.70 → 0.48 V in 3 ns and recovers to 0.70 V by 11 ns.
  - tt: INN crosses VTH at 2.23 ns, OUT rises at 3.75 ns and falls at 8.69 ns. There is a single rising edge.
  - ss_cold: OUT rises at 4.22 ns and falls at 9.23 ns.
- INN loads sh_out with about 40 fF. The shaper's output stage must drive that.
- OUT is high while sh_out is below VTH − ~10 mV. It falls again once sh_out has recovered above VTH + ~10 mV.
