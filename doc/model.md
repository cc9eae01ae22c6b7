# Real-number model of the channel

The model (model/kabrel_channel.sv) is the channel as the chip's simulations will see it: one
SystemVerilog module per block, real-valued, stepped by a tick at a fixed step (25 ps, set by
the parameter file). Every figure it uses comes from a parameter file that the model bench
writes at each corner from that corner's transistor runs; the model holds none of its own. A
missing file or parameter stops the run.

## Equations

Signals are volts, amperes and coulombs; v is csa_out above its rest level.

| block | module | equations | parameters |
|---|---|---|---|
| detector | kabrel_detector | trapezoid current, 100 ps edges, area = hit charge over 1.8 ns | hit_edge_s, hit_length_s, hit_start_s |
| CSA | kabrel_csa | dQ/dt = i_det − I_RF(v)·exp(−(v − g)/V_g); dg/dt = (V_k/τ_g)·sinh((v − g)/V_k); v = G·Q / (1 + s/(ω₀Q₀) + s²/ω₀²), clamped to the measured range | csa_gain_{a,b}_v_per_c, csa_f0_{a,b}_hz, csa_q_{a,b}, rf_i_K_a on an even grid (rf_dv_min_v, rf_dv_step_v, rf_points), rf_v_gate_v, rf_tau_gate_s, rf_knee_gate_v |
| shaper | kabrel_shaper | sh = VREF + base − G_s · sτ_HP/(1 + sτ_HP) · 1/(1 + s/(ω_sQ_s) + s²/ω_s²) · v, clamped to its output range | shaper_gain, shaper_tau_hp_s, shaper_f0_hz, shaper_q, shaper_base_v, shaper_min_v, shaper_max_v |
| noise | kabrel_noise | seeded Gaussian samples, one a step, through sτ_a/((1 + sτ_a)(1 + sτ_b)(1 + sτ_c)), scaled to σ_noise | noise_scale_v, noise_tau_{a,b,c}_s |
| discriminator | kabrel_disc | p = (VTH − sh)/(1 + sτ_d); fires when p > k − shift, resets when p < k − shift − h; DOUT follows after t_d | disc_trip_v, disc_hyst_v, disc_tau_s, disc_delay_s |

Every continuous section is discretised by Tustin's rule except the gate's return, which is
stepped forward (τ_g is over a thousand steps). I_RF(v) is R_F's measured DC I–V. The gate term
is the CSA's R_F gate coupling: XCG makes R_F's gate follow FB, so a fast rise of the level adds
less discharge than the DC I–V gives, and XRG and XRG2 return the gate faster the further it is
displaced. At DC g = v and the measured I–V holds, so the pile-up level is right by
construction; the dynamic terms set how the discharge follows the recent hit history.

The channel offset enters as the trip k. The offset bench's figure is offset_mv = VREF − (VTH at
the trip), and with the shaper's rest level VREF + base the trip is k = −(offset_mean + base).
A run applies shift = +3σ (baseline toward VTH) in the channel's discriminator and −3σ (away) in
a second discriminator on the same sh_out, so one run counts both directions.

## Model bench

`tools/model_bench.py` is the command of bench "model" in signoff/kabrel.toml. It lists the four
leaf cells, so signoff hands it the corner's header and the netlist (the CSA and the shaper
extracted), and simulates in its run folder:

| run | deck | gives |
|---|---|---|
| pulse | benches/pulse.sp | csa_out of one hit in each range (CSA fit); the transistors' sh_out peak (model_peak's reference, never fitted) |
| rf_iv | benches/model/rf_iv.sp | .dc of a DC input current, −0.3 nA to 2 µA: R_F's I–V as csa_out's shift, and the CSA's upper limit |
| pileup | benches/model/csa_pileup.sp | csa_out over 200 frames of its own 30%-occupancy pattern (tests/cases/model_pattern.txt): V_g, τ_g and V_k |
| shaper | benches/model/shaper_step.sp | the shaper from a 30 mV, 1.8 ns ramp (gain and poles), its output limits |
| disc | benches/model/disc_trip.sp, disc_step.sp | trips by .dc both ways (hysteresis); delays at 10, 20, 50 and 100 mV overdrive (τ_d and t_d by least squares) |
| noise | benches/noise.sp | sh_out's .noise spectrum and σ_noise (1 kHz to 20 GHz) |
| frames | benches/frames.sp | the transistors' hit excursions on the frames bench's pattern |
| offset | benches/offset.sp × 20 | the channel offset on the kit's *_mismatch sections, one seed each: mean and σ (equal samples fail the bench) |

The noise filter is fitted in log over the band that carries the variance (f·S(f) above 1% of
its largest) and scaled to the measured σ, so the spectrum's low-frequency part (below about
10 MHz, under 1% of the variance) is folded into the band.

Then the model runs three times: one hit in each range (peak_error_pct, the model's range ratio
and recovery), the frames bench's pattern with no noise (excursion_error_pct, the larger of the
least and mean hit excursion errors; project row model_excursion, 5%), and 1e6 counted frames
after 1000 lead-in frames at 30% occupancy, 160 aC, threshold 90 mV and the offset 3σ both ways
(error_ppm, the larger 95% Poisson upper bound; 3.0 ppm when no frame is wrong).

## Icarus and Verilator

`make model` builds the model in both simulators and runs tests/model/run_model_tests.py:

| test | checks |
|---|---|
| pattern_counts | the frames pattern with no noise: no wrong frame, one edge per hit |
| threshold_out_of_reach | a 400 mV threshold: every hit missed, no edge |
| missing_parameter_file, missing_parameter, missing_frames_setting | the run stops with its message |
| slow_noisy_edge | a 0.2 mV/ns edge with ±10 mV of noise into the discriminator: one edge with the file's hysteresis, chatter with none |
| icarus_verilator_agree | 200 noisy frames, same seed: every printed figure equal, the sum of sh_out over every step included |

An unknown DOUT stops a run. The Verilator build (-O3, no -march=native) takes about 45 s for
1e6 frames.

## Results

Run: `signoff run signoff/kabrel.toml -j 10`, 2026-12-24 06:40-06:58 UTC, the model bench's
command.log at each corner (CSA and shaper extracted, bias and discriminator from their
schematics, the channel's wire loads between the blocks). The datasheet's model table is
generated from the same run.

| corner | error_ppm | wrong frames toward / away | peak error (%) | excursion error (%) | offset mean / sigma (mV) | sh_out noise sigma (mV) | noise fit (dB rms) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|
| tt      | 3.0  | 0 / 0  | 1.38 | 1.05 | 0.13 / 3.02 | 14.14 | 1.26 | 18.58 |
| ss_cold | **26.7** | 0 / 18 | 1.04 | 2.52 | -0.44 / 3.07 | 12.10 | 1.37 | 18.56 |
| ss_hot  | **11.8** | 0 / 6  | 1.65 | 2.28 | 0.81 / 3.17 | 12.01 | 1.26 | 16.97 |
| ff_cold | 3.0  | 0 / 0  | 1.09 | 0.69 | 0.33 / 2.98 | 15.14 | 1.47 | 19.58 |
| ff_hot  | 4.7  | 1 / 0  | 0.62 | 0.79 | 2.54 / 3.19 | 16.45 | 1.71 | 19.37 |

3.0 ppm is the bound with no wrong frame in 1e6. At ss_cold and ss_hot every wrong frame is a
missed hit with the offset away from VTH; they end dense stretches of hits, where the CSA's
pile-up has lowered the pulse (doc/failures.md, Model 7, with the attempts). At ff_hot the one
wrong frame is a false edge in an empty frame with the offset toward VTH, where sh_out's noise is
largest. There is no double edge at any corner. Row error_rate stays open in signoff/pending.

The offset sigma comes from the bench's 20 fixed-seed samples, and the rate follows it: with the
same parameters and only the sigma changed, ss_cold gives 29 misses and ss_hot 6 at 3.52 mV (the
offset row's 200-sample figure at 85 C, doc/margin.md), and 48 and 10 at 4.2 mV, the runs before
(`build/model/kabrel_model`, 1e6 frames, seed 1, 2026-12-24; doc/failures.md, channel 11).

### Error rate against threshold and charge

`make model-sweep JOBS=3` (the model bench at ss_cold into build/model_corner, then
`python3 tools/model_sweep.py build/model_corner ss_cold --frames 10000000 -j 3`), 2026-12-24
07:37 to 08:47 UTC, CSA and shaper extracted, with the channel's wire loads, 1e7 frames a point
at 30% occupancy with the offset 3 sigma toward and away from VTH (the bench's 20-sample sigma,
3.07 mV). The figures are the 95% upper bounds in ppm.

| threshold (mV), 160 aC | wrong frames toward / away | toward (ppm) | away (ppm) |
|---|---|---|---|
| 60  | 3562 / 39     | 366.2 | 5.1 |
| 70  | 383 / 4       | 41.7  | 0.9 |
| 80  | 30 / 25       | 4.1   | 3.5 |
| 90  | 4 / 235       | 0.9   | **26.2** |
| 100 | 33 / 1521     | 4.4   | 158.7 |
| 110 | 342 / 7195    | 37.4  | 733.6 |
| 120 | 1950 / 27221  | 202.4 | 2749 |
| 130 | 9103 / 80356  | 926.2 | 8082 |

| charge (aC), 90 mV | wrong frames toward / away | toward (ppm) | away (ppm) |
|---|---|---|---|
| 140 | 104 / 3763 | 12.2 | 386.5 |
| 160 | 4 / 235    | 0.9  | **26.2** |
| 200 | 5 / 0      | 1.1  | 0.3 |

Below about 80 mV the wrong frames come with the offset toward VTH, where the noise reaches the
threshold; above it they come with the offset away, where the piled-up hits fall short (the sweep
counts wrong frames and does not split them by kind). At ss_cold the channel meets 10 ppm in both
directions with the threshold at 80 mV, or at 90 mV with 200 aC hits; at the specified 90 mV and
160 aC it misses (26.2 ppm here, 26.7 ppm over the bench's 1e6 frames).
