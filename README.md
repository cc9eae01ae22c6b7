# kabrel: charge readout channel IP, IHP SG13G2, 1.2 V

kabrel is the readout channel of one pixel of a scanning-electron-microscope electron detector:
a charge-sensitive amplifier (CSA), an active band-pass shaper, a continuous-time discriminator
and a beta-multiplier bias, in hand-written SPICE on IHP SG13G2 (sg13_lv MOS, rhigh and rppd
resistors, cap_cmim capacitors), for a 1.08 to 1.32 V supply and 0 to 85 C. Each 1000-electron (160 aC) hit
on a 50 fF silicon PIN pixel becomes one rising edge of DOUT inside its own 10 ns frame, in two
switchable charge ranges (RANGE = 0: range A, C_F one unit of about 5 fF; RANGE = 1: range B,
four units, a quarter of the gain). The shaper removes the CSA's tail and DC level, so the
discriminator needs no autozero and has no deadtime.

Status: **CSA and shaper drawn and extracted; real-number model and its bench in CI**, judged
at the five locked corners. The CSA and the shaper are laid out in Magic Tcl from the kit's device
generators (layout/, pictures in doc/) and pass DRC, LVS and extraction in their own
configurations; the channel configuration simulates their extracted netlists, with the bias and
the discriminator as schematics and the estimated wire loads between the blocks from the
channel's floorplan ([ip/kabrel_channel.md](ip/kabrel_channel.md)). The real-number SystemVerilog model (model/, doc/model.md) takes
every parameter from block runs that the model bench makes at each corner, and is held to the
transistors by its peak and its hit excursions under pile-up. The datasheet is
[doc/datasheet.md](doc/datasheet.md). Every locked transistor row is met at every corner. Not
met, after the attempts recorded in doc/failures.md: the model's error rate at the slow corners
(so planted fault 3, which targets that row, cannot be judged yet), the project's error-rate
margin goals at the slow corners, and the design targets listed in signoff/pending. The
crossings of supply, temperature and passives (doc/crossings.md) meet every locked row they judge. Nothing is signed off yet: `signoff run` ends in SIGNOFF OPEN while
the rows and parts in `signoff/pending` stand.

## Block diagram

```
  pixel 50 fF        ┌───────────────────┐ csa_out ┌────────────────────┐ sh_out ┌──────────────────┐
  + hit current ─IN─►│ kabrel_csa        │────────►│ kabrel_shaper      │───────►│ kabrel_disc      │─► DOUT
  (electrons:        │ folded cascode,   │ +Q/C_F  │ C1 ─► OTA, C2 ∥ R2 │ pulse  │ NMOS-pair preamp │  one rising
   charge out of IN) │ PMOS input, NMOS  │ + tail  │ band-pass, C1 the  │ below  │ with hysteresis, │  edge per hit
                     │ follower; C_F 1/4 │         │ only input path    │ VREF   │ two inverters    │  (drives 10 fF)
  RANGE ────────────►│ units, PMOS R_F   │         │ baseline = VREF    │        │ INP = VTH        │
                     └─────────▲─────────┘         └─────────▲──────────┘        └────────▲─────────┘
                               │ IB_CSA                      │ IB_SH                      │ IB_DISC
                     ┌─────────┴─────────────────────────────┴────────────────────────────┴─────────┐
                     │ kabrel_bias: beta multiplier on rhigh (weak inversion), start-up on VDD_SU   │
                     └──────────────────────────────────────────────────────────────────────────────┘
  chip (bench): VREF = 0.70 V and VTH = VREF - 90 mV through 1 kOhm; the frame clock only marks frames
```

| cell | file | what it is |
|---|---|---|
| kabrel_csa | ip/kabrel_csa.spice, [README](ip/kabrel_csa.md) | CSA: PMOS input, folded cascode, NMOS follower OUT; C_F switched on the FB side; long PMOS R_F with a replica-biased gate that follows FB through a capacitor (drawn: layout/kabrel_csa.tcl) |
| kabrel_shaper | ip/kabrel_shaper.spice, [README](ip/kabrel_shaper.md) | inverting C1/C2 band-pass around an NMOS-input OTA; baseline at VREF (drawn: layout/kabrel_shaper.tcl) |
| kabrel_disc | ip/kabrel_disc.spice, [README](ip/kabrel_disc.md) | NMOS-pair preamp with rhigh loads and a steered hysteresis current, gain stage, an inverter held at its trip by a feedback resistor, inverters |
| kabrel_bias | ip/kabrel_bias.spice, [README](ip/kabrel_bias.md) | beta multiplier on rhigh with a start-up branch on its own pin VDD_SU |
| kabrel_channel | ip/kabrel_channel.spice, [README](ip/kabrel_channel.md) | the top: blocks wired, loops closed (LOOP to FB in the CSA, OUT to FB in the shaper), the wires between the blocks as estimated loads from its floorplan |

Ports of the channel: `.subckt kabrel_channel IN RANGE VREF VTH DOUT VDD VDD_SU VSS`
(VDD_SU is the bias block's start-up supply; tie it to VDD).

## Voltage plan and polarity

The pixel **collects electrons**: a hit pulls its charge out of IN. This release changes the
plan's hole collection, for the reason in doc/design_review.rst (case 1): with electrons the CSA
output rises, so the PMOS feedback resistor R_F has FB as its source while it discharges a hit and
conducts more as the output shift grows, and it carries the 4.8 nA mean current of 30% occupancy.

| node | level (tt / ss_cold, 1.08 V) | note |
|---|---|---|
| IN, LOOP, FB | 0.73 V / 0.54 V | one PMOS V_SG below VDD (the CSA's PMOS input device) |
| csa_out | 0.40 V / 0.20 V at rest, + Q/C_F (≈ 23-28 mV range A) per hit, + up to 144 mV of pile-up at 30% occupancy | AC-coupled to the shaper (C1 is its only input path), so its level is free |
| VREF | 0.70 V from the chip, through 1 kOhm; takes no DC current | 0.10 V above the plan's 0.60 V so that the falling pulse keeps both NMOS pairs working at 1.08 V |
| sh_out | baseline VREF (within 1.9 mV); pulses **down** by 214-249 mV (range A, 1000 e-) | inverting shaper |
| VTH | VREF - 90 mV = 0.61 V, through 1 kOhm | the threshold is 90 mV beyond the baseline in the pulse's direction |
| DOUT | 0 / VDD, rises when sh_out falls below VTH, falls when it comes back above VTH + the hysteresis | drives 10 fF (the counter's input and wire) |

Levels at rest from `python3 tools/op_table.py tt` (2026-12-23 00:14 UTC, first cut) and `make
op-ss-cold` (07:08 UTC, present netlists; doc/hand-runs.md), pulse heights and pile-up from the
results run below. The discriminator fires on VTH (firing trip −0.14 to +0.96 mV from it) and
resets 17.0 to 19.7 mV above it, so the whole hysteresis lies on the baseline side
(ip/kabrel_disc.md, hand benches of 2026-12-23 09:17-09:48 UTC).

## Results

Figures from `signoff run signoff/kabrel.toml`, with the CSA and the shaper from their extracted
layouts, the bias and the discriminator from their schematics, and the wire loads between the
blocks in ip/kabrel_channel.spice, copied from that run's
spec/table.md by tools/readme_table.py. "missed" rows are listed, with their best
figure, in signoff/pending. The 7.5 ns frames row (stretch) judges only the 28 counted frames;
its lead-in misses are listed in signoff/pending as frame_7p5ns_stretch.

<!-- results: generated by tools/readme_table.py from the run's spec/table.md; do not edit -->
Run: `signoff run signoff/kabrel.toml -j 10` at the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), on 2026-12-24 06:51 UTC, with kabrel_csa, kabrel_shaper simulated from their extracted layouts and kabrel_bias, kabrel_disc (not drawn) from their schematics. signoff words a status 'on the schematic' while any leaf cell of the channel is a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hit pattern, range A, typical corner: frames with a wrong edge count (transistors) | at most 0 | 0 | frames | tt | 0 | 0 | met on the schematic |
| Hit pattern, range A, every corner: frames with a wrong edge count (transistors) | at most 0 | 0 | frames | tt | 0 | 0 | met on the schematic |
| Hit pattern in 7.5 ns frames, range A, every corner (transistors) | at most 0 | 0 | frames | tt tframe=7.5e-09 | 0 | 0 | met on the schematic (stretch) |
| Shaper peak above baseline, range A, 1000 electrons | at least 180 | 213.99 | mV | ss_hot | 213.99 | 249.4 | met on the schematic |
| Shaper peak of range B over range A, 1000 electrons (0.25 within 10%) | at least 0.225, at most 0.275 | 0.27412 |  | ff_hot | 0.23203 | 0.27412 | met on the schematic |
| Range A: from the shaper peak until the output stays within 5% of the peak around baseline (extracted once drawn) | at most 10 | 7.8716 | ns | tt | 5.553 | 7.8716 | met on the schematic |
| Range B: from the shaper peak until the output stays within 5% of the peak around baseline (extracted once drawn) | at most 10 | 8.7585 | ns | ss_cold | 4.7732 | 8.7585 | met on the schematic |
| ENC, range A, 50 fF detector (an estimate from .noise) | at most 80 | 76.551 | e- | ff_hot | 51.992 | 76.551 | met on the schematic |
| ENC, range A, 50 fF detector (an estimate from .noise), stretch | at most 60 | 76.551 | e- | ff_hot | 51.992 | 76.551 | missed on the schematic (stretch) |
| Shaper baseline plus discriminator offset, referred to the shaper output, untrimmed: sigma over fixed-seed mismatch | at most 6 | 2.7332 | mV | tt temp=85 vdd=1.08, sigma of 30 samples | 2.5978 | 2.7332 | met on the schematic |
| Mean supply power over the hit pattern (transistors) | at most 1.4 | 0.89003 | mW | tt | 0.89003 | 0.89003 | met on the schematic |
| CSA open-loop gain at low frequency, range A (loop broken at FB) | at least 300 | 731.45 | V/V | ff_hot | 731.45 | 1646.2 | met on the schematic |
| Phase margin of the CSA loop, range A | at least 45 | 75.087 | deg | ss_hot | 75.087 | 77.563 | met on the schematic |
| Phase margin of the CSA loop, range B | at least 45 | 77.742 | deg | ss_cold | 77.742 | 91.904 | met on the schematic |
| Phase margin of the shaper loop | at least 45 | 58.169 | deg | ff_hot | 58.169 | 78.963 | met on the schematic |
| After a 10 us supply ramp from 0 V, the first hit pattern: frames with a wrong edge count | at most 0 | 0 | frames | tt | 0 | 0 | met on the schematic |
| Model with this corner's block parameters: errors per frame, 160 aC hits, 30% occupancy, threshold 90 mV, offset +3 sigma | at most 10 | 26.692 | ppm | ss_cold | 2.9957 | 26.692 | missed on the schematic |
| Model's range-A shaper peak against the transistors at the same corner | at most 5 | 1.6482 | % | ss_hot | 0.61683 | 1.6482 | met on the schematic |
| Current of the bias block's start-up branch once the bias is up (it must turn off) | at most 100 | 34.502 | nA | ff_hot | 0.32937 | 34.502 | met on the schematic |
| CSA output shift at 30% occupancy: R_F carries the mean hit current (design review, second round, case 1) | at most 150 | 143.61 | mV | ss_hot | 57.789 | 143.61 | met on the schematic |
| Shaper baseline less VREF at rest, whatever the CSA's DC level: C1 is the only input path (second round, case 2) | at least -10, at most 10 | -1.8059 | mV | ff_hot | -1.8059 | -0.62608 | met on the schematic |
| Least depth of sh_out below VREF in a hit frame: 90 mV + half the hysteresis (25 mV) + 3 sigma_offset (4 mV) + 4 sigma_noise (12 mV) | at least 162.5 | 154.4 | mV | ss_hot | 154.4 | 203.06 | missed on the schematic |
| Latest DOUT fall after the start of its rising edge's frame: inside the 10 ns frame with 1 ns to spare | at most 9 | 11.585 | ns | ss_cold | 7.4925 | 11.585 | missed on the schematic |
| Model's least and mean hit excursion over the frames bench's counted pattern against the transistors' at the same corner, the larger error | at most 5 | 2.521 | % | ss_cold | 0.69111 | 2.521 | met on the schematic |
<!-- end of results -->

Hand runs outside CI (the pulse bench at all five corners, the operating point of every block at
ss_cold, per-bench run times) are in [doc/hand-runs.md](doc/hand-runs.md), each with the command
and date that made it. Block-level figures are in each block's README.

## Tools this project needs

- **signoff** (on PATH; `signoff help`): the project's sign-off. `signoff run signoff/kabrel.toml`
  runs every bench at every locked corner and holds each figure to the locked limits
  (signoff/kabrel.limits.toml, an unchanged copy of the specification's lock). Its last line is
  the verdict: **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed
  is listed in signoff/pending; SIGNOFF FAIL means something failed that is not.
- `signoff run` takes each configuration in signoff/: kabrel.toml (the channel, kind models,
  every locked row) and kabrel_shaper.toml and kabrel_csa.toml (the drawn blocks, kind analog:
  DRC, LVS, extraction and one row on the block alone).
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its OSDI models), Magic (the layout
  scripts, in batch mode), Netgen and KLayout (signoff's LVS and DRC), KLayout's Python module
  (the layout scripts add two GDS layers with it), Icarus Verilog 13 and Verilator 5 with g++
  (the real-number model; no -march=native), Python 3 (standard library only), GNU make.
  `.ci/run` installs make, git and python3 from Debian's packages where they are missing and
  fails at once if a machine tool is missing. The plots of the datasheet (`make plots`, outside
  CI) install matplotlib into a virtual environment in build/.
- The channel has no logic (RANGE is a static pin; the hit counter comes in a later
  specification), so there is no OpenROAD flow, no logic bench and no logic fault.

## Set-up commands

    make sim      # the frames bench at tt: the hit pattern after a 30%-occupancy lead-in, printing its figures
    make layout   # the drawn blocks' GDS in build/layout/ (Magic, batch mode)
    make model    # the real-number model: Icarus tests, and the Verilator build that the model bench runs
    make check    # everything CI runs: own tests, generated-file check, signoff/pending, the model, layouts, signoff run on each configuration

CI (`.ci/run`) calls `make check`, prints signoff/pending and the run time of each part.
Other targets: `make test` (the measurement scripts' tests), `make hits` (rewrite the generated
hit sources), `make pulse-corners`, `make op-ss-cold`, `make bench-times` (hand runs),
`make margin` (the 300-frame margin run with its error estimate, doc/margin.md), `make offset-200`
(the offset row's conditions with 200 samples), `make crossings` (crossings/kabrel_crossings.toml,
doc/crossings.md), `make model-sweep` (the model's error rate against threshold and hit charge at
ss_cold, 1e7 frames a point, doc/model.md), `make views`, `make plots` and `make datasheet` (the
datasheet's own runs, its plots and its generated tables, doc/datasheet.md),
`python3 tools/hand_run.py BENCH CORNER FOLDER` (any bench at a hand corner).

## Benches

Plain ngspice decks in benches/, each .including ip/kabrel_channel.spice (signoff supplies the
leaf cells and the corner); each writes its waveforms with wrdata and a post script in tools/
prints its figures as `name = number`.

| bench | rows | what it does |
|---|---|---|
| frames | function_tt, function, frame_7p5ns (stretch), power, csa_pileup_shift, least_excursion, latest_fall | 120 lead-in frames at 30% occupancy (1.2 us, at least 3 tau_F), then `0 1 0 0 1 1 0 0 1 1 1 0 0 1 0 1 0 0 0 0 1 1 1 1 0 1 0 0`; DOUT rising edges at VDD/2 per counted frame; mean supply power over the counted frames; least depth of sh_out below VREF in a hit frame; latest DOUT fall after its frame's start |
| pulse | peak_a, range_ratio, recovery_a, recovery_b, shaper_dc_rejection | two channels, RANGE 0 and 1, one 1000 e- hit each; peak below the 2 ns baseline; settle = peak to the last instant outside ±5% of the peak in [peak, peak + 40 ns], the full 40 ns if still outside at its end |
| noise | enc, enc_60 (stretch) | .noise at sh_out, 1 kHz to 20 GHz, 20 points a decade, no KLU, integrated; peak per electron from a transient in the same deck; an estimate |
| offset | offset | at rest, VTH rises slowly through the trip point (sh_out falling against it, as a hit drives it); offset_mv = VREF - trip VTH; 30 fixed-seed samples at 1.08 V, 0 and 85 C |
| loops | csa_gain, stability_csa_a, stability_csa_b, stability_shaper | Middlebrook's double injection (the two runs of Tian's probe) between LOOP and FB (range A, range B) and OUT and FB, each in its own whole channel |
| startup | startup, startup_branch | VDD, VDD_SU, VREF, VTH ramp from 0 in 10 us; 10 us later `1 0 0 1 1 0 0 1 1 1 0 0`; start-up branch current over the 1 us before the hits |
| model | error_rate, model_peak, model_excursion | a command (tools/model_bench.py) that lists the four leaf cells: block decks through the corner's header and netlist (benches/model/, and the pulse, noise, frames and offset decks), 20 offset samples on the kit's mismatch sections, the fit, then the real-number model in Verilator: one hit per range against the transistors' pulse, the frames pattern against the transistors' hit excursions, and 1e6 seeded frames at 30% occupancy with the offset 3 sigma toward and away from VTH (doc/model.md); it also prints the bias block's three output currents at rest (benches/model/bias_out.sp) and the shaper's fitted tau_HP |

The hit sources come from tests/cases/frames_pattern.txt through tools/gen_hits.py (generated
includes in benches/inc/, checked by `make test`). The measurement code (tools/kabrel_measure.py
and the post scripts) has its own tests in tests/test_measure.py: known answers, a double edge, an
undershooting pulse, both orders, and missing or garbled records that must fail.

## Repository

| path | contents |
|---|---|
| ip/ | the five netlists, the block READMEs (layout sections in kabrel_csa.md and kabrel_shaper.md) and the channel's floorplan and wire loads (kabrel_channel.md) |
| benches/ | the sign-off benches; benches/inc/ generated hit sources; benches/hand/ block benches, hand corner headers and the extraction of the CSA's LOOP-FB strap (csa_loop_strap.tcl) |
| layout/ | Magic Tcl scripts of the drawn blocks (kabrel_csa, kabrel_shaper) and their shared helpers |
| crossings/ | kabrel_crossings.toml: the supply, temperature and passives crossings (make crossings, outside CI) |
| model/ | the real-number SystemVerilog model (kabrel_channel.sv, one module per block), its frame runner, the Icarus and Verilator tops |
| tools/ | measurement code, post scripts, generators, hand-run tools, the margin run and its error estimate, the model bench, its fits and the error sweep, the datasheet's tables and plots |
| tests/ | tests of the measurement code, the error estimate, the fits and the datasheet tools; tests/model/ the model's own tests; tests/cases/ the hit patterns and test inputs; tests/faults/ planted faults |
| signoff/ | kabrel.toml (kind models), kabrel_csa.toml and kabrel_shaper.toml (kind analog), kabrel.limits.toml (the lock's copy), pending |
| doc/ | datasheet.md, design_review.rst (every review finding, its fix, test and status), failures.md (design failures, cause and fix), model.md, hand-runs.md, margin.md, crossings.md, the plots |
