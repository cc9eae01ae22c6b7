# Design review findings R1 to R12: what covers each

The findings of the plan's design review (design review of the plan, R1 to R12), each with the
test or run that covers it in this project and its status: **covered** (the test or run exists and
runs), **pending** (its part exists, the figure or run is open and listed in signoff/pending), or
**not yet built** (the part it needs comes in a later issue). Second-round review cases: doc/design_review.rst.

| | finding | covered by | status |
|---|---|---|---|
| R1 | shaper sized by mid-band gain; the peak is half of it | pulse bench prints `gain_a`/`gain_b` (pulse gain = sh peak / CSA step) beside `peak_a_mv`, at every corner in CI | covered |
| R2 | recovery budgeted at nominal poles | pulse bench at ss_cold and ss_hot (wcs passives) in CI: `settle_a_ns`, `settle_b_ns`; passives-against-transistors crossings (`python3 tools/hand_run.py pulse CORNER ...` with ss+bcs and ff+wcs headers) | covered at the locked corners; crossings not yet built (pending: crossings) |
| R3 | CSA tail undershoot; a last-crossing settle hides it | tests/test_measure.py: `test_undershooting_pulse_reports_full_window`, `test_pulse_undershoot_settle` (settle = full window when still outside); pulse run to the hit + 55 ns (peak + 40 ns and more) | covered |
| R4 | range ratio pushed up by finite gain, slow range-A loop, IN-FB stray | pulse bench `range_ratio` at every corner in CI; the five-corner hand run (`make pulse-corners`, docs/hand-runs.md); IN-FB stray of the schematic from benches/hand/csa_stray.sp (ip/kabrel_csa.md); extracted stray | covered for the schematic; extracted stray not yet built (layout) |
| R5 | CSA headroom and R_F gate bias at 1.08 V | loops bench `a0_csa` (row csa_gain) at every corner; operating point of every device at ss_cold (`make op-ss-cold`, docs/hand-runs.md); R_F gate level in ip/kabrel_csa.md | covered; a per-corner operating-point table in a datasheet not yet built |
| R6 | R_F cannot carry the mean current at 30% occupancy | frames bench: 120 lead-in frames at 30% occupancy before the counted ones, at every corner; project row `csa_pileup_shift` (frames.csa_shift_mv <= 150 mV); electron collection (doc/design_review.rst, case 1); model CSA from R_F's measured I-V | covered for transistors; model not yet built |
| R7 | noise re-crosses the threshold on the falling edge | hysteresis in the discriminator's preamp load (ip/kabrel_disc.md: trip points at five corners); model error run counting double edges | transistors covered; model not yet built (pending: model) |
| R8 | VREF too low for the pairs | VREF 0.70 V with electron collection (README, voltage plan); NMOS pairs; operating points at ss_cold (`make op-ss-cold`) | covered |
| R9 | offset at the wrong common mode or direction | offset bench: VTH rises slowly through the trip point at rest (the direction a hit drives sh_out against VTH with electron collection), 30 samples at 1.08 V, 0 and 85 C; signoff prints mean and sigma | covered |
| R10 | model sigma silently zero; model_peak circular | model command bench with *_mismatch sections and a seed per sample, whole-channel transistor reference | not yet built (pending: model, kabrel:spec:error_rate, kabrel:spec:model_peak) |
| R11 | planted fault 3 not caught | fault 3 far past every margin, fails = "spec:error_rate" | not yet built (pending: fault_3_error_rate) |
| R12 | CI time | per-bench run times at tt (`make bench-times`, docs/hand-runs.md); .ci/run prints the time of each part and the total | covered |
