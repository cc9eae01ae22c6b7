Runs: schematic view: `signoff sim signoff/kabrel.toml frames pulse noise offset loops startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --out build/views/schematic` (make views), build/views/schematic, 2026-12-23 07:00 UTC, every cell from its schematic; extracted view: `signoff run signoff/kabrel.toml`, build/signoff/kabrel, 2026-12-23 07:00 UTC, kabrel_csa extracted, kabrel_disc from its schematic; model view: the model bench's command.log in build/signoff/kabrel/spec/model/, 2026-12-23 07:00 UTC. Corners: tt, ss_cold. Bold: outside a locked or project row's limit.

| figure | rows | view | tt | ss_cold |
|---|---|---|---|---|
| shaper peak, range A, 1000 e- (mV), `peak_a_mv` | `peak_a` ≥ 180 | schematic | 250 | 245.2 |
|  |  | extracted | 241.4 | **178.5** |
|  | model: `model_peak_a_mv` | model | 235.4 | not run yet |
| shaper peak, range B, 1000 e- (mV), `peak_b_mv` |  | schematic | 60.1 | 60.1 |
|  |  | extracted | 60.1 | 60.1 |
| peak B over peak A, `range_ratio` | `range_ratio` 0.225 to 0.275 | schematic | 0.25 | **0.28** |
|  |  | extracted | 0.2478 | 0.2553 |
|  | model: `model_range_ratio` | model | 0.251 | not run yet |
| range A, peak to within 5% of the peak (ns), `settle_a_ns` | `recovery_a` ≤ 10 (ss_cold) | schematic | 8.029 | **12.5** |
|  |  | extracted | 8.029 | 6.317 |
|  | model: `model_settle_a_ns` | model | 7.5 | not run yet |
| range B, peak to within 5% of the peak (ns), `settle_b_ns` |  | schematic | 4.791 | 4.791 |
|  |  | extracted | 4.791 | 4.791 |
|  | model: `model_settle_b_ns` | model | 4.25 | not run yet |
| range A, hit start to peak (ns), `tpeak_a_ns` |  | schematic | 4.515 | 4.515 |
|  |  | extracted | 4.515 | 4.515 |
| range B, hit start to peak (ns), `tpeak_b_ns` |  | schematic | 4.5 | 4.5 |
|  |  | extracted | 4.5 | 4.5 |
| CSA output step, range A (mV), `csa_step_a_mv` |  | schematic | 26.1 | 26.1 |
|  |  | extracted | 26.1 | 26.1 |
| CSA output step, range B (mV), `csa_step_b_mv` |  | schematic | 6.91 | 6.91 |
|  |  | extracted | 6.91 | 6.91 |
| shaper peak over CSA step, range A, `gain_a` |  | schematic | 9.25 | 9.25 |
|  |  | extracted | 9.25 | 9.25 |
| shaper peak over CSA step, range B, `gain_b` |  | schematic | 8.657 | 8.657 |
|  |  | extracted | 8.657 | 8.657 |
| shaper baseline less VREF at rest (mV), `baseline_a_mv` |  | schematic | -0.7403 | -0.7403 |
|  |  | extracted | -0.7403 | -0.7403 |
