# kabrel_disc speed-up: attempts that failed

Work of 2026-12-23 on the discriminator's delay, falling edge first. Unless stated otherwise, figures come from
hand benches at ss_cold. "Ramp" is the delay after sh_out rises through the reset trip on the channel's slowest
tail (a PWL copy of the ss_cold frames run, 50 mV/ns at the trip). The old circuit takes 1.70 ns on that ramp.
Its delay splits into stage 1 at 0.56 ns (A − B through zero), stage 2 at 0.69 ns (O1 at mid-rail) and the
inverters at 0.46 ns. Driven from ideal A/B sources, stage 2 alone still takes 1.08 ns to OUT on a step,
because O1 swings rail to rail on T2 through two mirror poles.

| attempt | result | cause | fix or what we kept |
|---|---|---|---|
| First inverter P/N 1.5u/0.5u (trip at VDD/2) | ramp −0.02 ns, rise +0.25 ns | O1 is slow over its whole swing, not only near the trip; the wider PMOS loads O1 | an inverter with a feedback resistor (XRF) holds O1 near its trip |
| Stage-2 tail x2 (3.5 x IB) | ramp −0.10 ns, 137 uA at tt | on the slow ramp stage 2 is limited by its input | not kept |
| Stage-2 tail halved | ramp +0.47 ns | O1 slew and stage-2 gm | not kept |
| Stage-1 tail x1.5 | step −0.5 ns, window 10.9 mV, 104 uA at tt | the gain came from the narrower window (I_h/gm1) | a 1.35x tail with R x0.75 and I_h x1.33 (same window) gives only −0.1 ns for +14 uA: tau1 = R·C_A does not depend on the current |
| PMOS diodes and copies 3u/0.3u (Vds for the stage-2 pair, which sits in triode) | ramp +0.16 ns | triode is not the limit (stage 2 alone is as fast at an A/B common mode of 0.70 V as at 0.87 V); more capacitance on P1/P2 | 1.4u/0.3u kept |
| Cross-coupled PMOS across the stage-2 diodes (0.5 and 0.8 of the diode) | ramp +0.36 / +0.52 ns | deeper held state, starved diodes | not kept |
| Bleed of 0.15-0.3 x IB into each stage-2 diode | no change | the delay is not the recovery of the off diode | not kept |
| Common-mode resistor above XRA/XRB (A/B 0.1 V lower) | no change | as for the wider PMOS | not kept |
| XS1 gated by O1, XI3 removed | window 12.7 mV, ramp unchanged | partial steering near the O1 trip | not kept |
| Mirror 1:2 into O1 (XM8, XM10 doubled) | −0.06 ns for +17 uA; power-neutral (T2 at 1.17 x IB) +0.3 ns | O1 capacitance and a slower P node | 1:1 kept |
| Smaller stage-2 pair (3u/0.3u, 2u/0.3u) | ramp −0.05 to −0.08 ns | offset +0.15 mV (40 seeds) | 4u/0.3u kept |
| Smaller mirrors (PMOS 0.9u/0.2u, NMOS 0.6u/0.25u) | up to −0.1 ns | offset terms grow with the area lost | not kept |
| XRF with the hysteresis switches still on O2 and O3 | window 13.4 mV; with I_h +24 % the window returns but the delay grows by 0.1-0.2 ns | O2 is no longer a logic level, so the steering turns gradual | switches on OUT and on its inverse O3 |
| XRF of 120 kOhm (l=40u) | ramp +0.2 ns | higher O1 impedance | l=24u |
| XRF of 47-59 kOhm (l=16-20u) | ramp −0.05 ns | O2 no longer reaches the rails at ss_cold, so XI2 conducts: +1.2 to +5 uA at tt | l=24u |
| A third inverter after the XRF stage (stage-2 inputs swapped) | step +0.1 ns | one more gate delay on a slow O2 | two inverters kept |
| Cascodes 5u | ramp −0.04 ns | INN load +2 fF at ss_hot, 0.70 V (XM2 has less Vds) | 8u kept |
| Stage-1 load R x0.87 with XRF | ramp −0.1 ns | stage 2 no longer fully switched at rest: +4 uA at tt, and a lower stage-1 gain | R kept |
| Stage-1 load R x1.15 | ramp +0.05 ns | tau1 | R kept |
| Stage-1 tail 3.5 x IB, stage 2 1.58 x IB | offset 3.26 mV against 3.02 mV (40 seeds), window 25.2 mV at ff_hot | lower stage-1 gain | tail 4 x IB kept |
| First inverter 1.5u/1.8u with XRF | ramp +0.03 ns | O1 load | 1u/1.2u |
| Output mirror 0.8u/0.7u instead of 1u/0.45u | offset −0.12 mV (80 seeds), ramp +0.04 ns | slower C node | kept, for the offset |
