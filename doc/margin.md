# Error-rate margin

The channel must fire exactly once in every hit frame and never in an empty one, with noise and
offset, at 30% occupancy. The transistor benches are silent (ngspice's devices make no noise in
transient), so the margin is judged on the noiseless excursions of sh_out below VREF, against a
budget that holds the noise and the offset.

## Budget

A hit frame fires when sh_out goes below VTH less half the hysteresis, so the excursion below
VREF that it needs is 90 mV + h/2, moved by the channel offset. We hold 3 sigma of offset and
4 sigma of noise on top:

    least hit excursion >= 90 mV + h/2 + 3 sigma_offset + 4 sigma_noise

| term | design value | from |
|---|---|---|
| threshold | 90 mV | the specification (VTH = VREF - 90 mV) |
| h/2 | 12.5 mV | the discriminator's hysteresis window, at most 25 mV |
| 3 sigma_offset | 12 mV | channel offset sigma at most 4 mV |
| 4 sigma_noise | 48 mV | sigma_noise at sh_out at most 12 mV (ENC times the peak per electron) |
| **least hit excursion** | **162.5 mV** | project row `least_excursion` (frames bench) |

The pulse must also be back inside the discriminator's reset trip before its frame ends, so that a
noise dip on its slow edge cannot make a second edge in the next frame. DOUT must fall inside the
frame of its rising edge with 1 ns to spare: the project row `latest_fall` holds the latest fall to
9 ns after the frame's start (10 ns frames).

Both rows are judged on the frames bench's 28 counted frames after a 120-frame lead-in at 30%
occupancy. The counted pattern holds single hits, pairs, triples and a burst of four followed by a
hit two frames later.

## Margin run

`make margin` (`python3 tools/margin.py`) runs, at each locked corner (hand corner headers in
benches/hand/):
- the frames bench on 300 frames at 30% occupancy with a seed of their own
  (tests/cases/margin_pattern.txt, made by `python3 tools/gen_hits.py --leadin 300 2027`), after
  the same 120-frame lead-in;
- the noise bench, for sigma_noise at sh_out (`vn_rms_mv`);
- the offset bench on 30 mismatch seeds with the corner's own supply and temperature (the kit's
  *_mismatch sections of MOS, resistors and capacitors), for the offset's mean and sigma.

The estimate (tools/kabrel_margin.py) takes each frame's deepest point below VREF and one Gaussian
noise sample per frame. A hit frame is missed when the noise keeps sh_out short of the trip; an
empty frame fires when the noise carries it past. The offset is applied at its mean plus and minus
3 sigma (toward and away from VTH), and both rates are printed. This is an estimate. It ignores the
noise's correlation inside a frame, so it undercounts false edges in empty frames with a deep tail,
and it does not count double edges on a falling edge.

## Results

Present circuits, CSA and shaper from their extracted layouts, with the channel's wire loads
between the blocks: `make margin JOBS=3` (`python3 tools/margin.py -j 3
kabrel_shaper=build/extracted/kabrel_shaper.spice kabrel_csa=build/extracted/kabrel_csa.spice`),
2026-12-24 07:58 to 08:11 UTC.

| corner | wrong frames | least hit excursion (mV) | 1% / median hit excursion (mV) | deepest empty frame (mV) | latest DOUT fall (ns) | sigma_noise (mV) | offset mean / sigma (mV) | needed, offset toward / away (mV) | errors per frame, toward / away (ppm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 183.8 | 184.6 / 213.1 | 0.5 | 9.70 | 14.14 | 0.24 / 2.57 | 82.1 / 97.5 | 3.1e-05 / 3.05e-06 |
| ss_cold | 0 | 162.0 | 162.8 / 193.3 | 97.6 | 12.33 | 12.10 | -0.31 / 2.63 | 82.4 / 98.2 | 3.49e+04 / 7.07e+03 |
| ss_hot | 0 | 158.6 | 159.0 / 179.8 | 49.9 | 10.95 | 12.01 | 0.94 / 2.69 | 81.0 / 97.1 | 33.3 / 0.228 |
| ff_cold | 0 | 195.2 | 195.2 / 228.3 | -1.9 | 8.08 | 15.14 | 0.43 / 2.54 | 82.0 / 97.2 | 0.000801 / 1.67e-06 |
| ff_hot | 0 | 175.2 | 177.1 / 198.2 | -0.7 | 7.65 | 16.45 | 2.63 / 2.69 | 79.3 / 95.4 | 0.0432 / 0.00533 |

The 30 offset seeds here are a new sample set too (doc/failures.md, channel 11): their sigma,
2.5 to 2.7 mV, is under the 200-sample figure below, which makes the estimate optimistic.

The first cut, schematic view with estimated wire loads, for comparison (`python3 tools/margin.py`,
2026-12-23 01:34 to 01:38 UTC; its offset took the MOS mismatch sections only):

| corner | wrong frames | least hit excursion (mV) | 1% / median hit excursion (mV) | deepest empty frame (mV) | latest DOUT fall (ns) | sigma_noise (mV) | offset mean / sigma (mV) | needed, offset toward / away (mV) | errors per frame, toward / away (ppm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 159.7 | 163.5 / 212.6 | 2.3 | 9.42 | 13.67 | -11.04 / 3.33 | 91.0 / 111.0 | 0.00109 / 0.934 |
| ss_cold | 0 | 122.3 | 127.9 / 195.6 | 89.3 | 11.87 | 11.90 | -8.89 / 3.49 | 88.4 / 109.4 | 8.15e+03 / 1.1e+03 |
| ss_hot | 0 | 122.4 | 126.4 / 179.0 | 46.3 | 10.58 | 11.77 | -8.81 / 3.55 | 88.2 / 109.5 | 9.3 / 805 |
| ff_cold | 0 | 191.7 | 193.6 / 229.3 | -1.5 | 7.92 | 14.81 | -13.27 / 3.25 | 93.5 / 113.0 | 4.11e-06 / 0.000397 |
| ff_hot | 0 | 168.9 | 171.2 / 197.8 | -1.0 | 7.42 | 14.85 | -13.24 / 3.40 | 93.0 / 113.5 | 0.00103 / 0.754 |

- No frame is wrong on transistors at any corner, over 300 frames with bursts of four and five.
- Against the first cut, the discharge redesign of the CSA and the shaper's slow-corner passes
  raised the least hit excursion by 36 to 40 mV at the slow corners (122 to 159 mV at ss_hot,
  122 to 162 mV at ss_cold). ss_hot is still short of the 162.5 mV budget.
- The estimate meets the 1 ppm target both ways at tt and ff_cold, and at ff_hot. It misses at
  ss_hot with the offset toward VTH (33.3 ppm; 0.23 ppm away) and by far at ss_cold (34900 ppm
  toward, 7070 ppm away).
- At ss_cold the rate comes from empty frames that open on the previous pulse's tail: the deepest
  is 97.6 mV below VREF, past the 82.4 mV that a hit needs with the offset toward VTH. This is
  review F2, the pulse that runs into the next frame, and the same runs give DOUT's latest fall
  12.3 ns after its frame's start. The estimate counts such a frame as a false edge with the
  noise's probability at its deepest point. On transistors DOUT is still high there from the
  previous frame, so the hazard is a second rising edge on that slow falling edge, which the
  estimate neither confirms nor bounds. The fix would be a shorter pulse at the slow corners
  (pending latest_fall); the attempts at it, on the CSA, the shaper, the bias and the
  discriminator, are in doc/failures.md (channel 8, kabrel_csa, kabrel_shaper 20 and 21,
  kabrel_disc 18).

## Offset over 200 samples

`make offset-200 JOBS=4` (`signoff sim signoff/kabrel.toml offset --corner tt --samples 200 -j 4`, then
`python3 tools/offset_spread.py build/offset200`), the offset row's conditions (tt process,
1.08 V, 0 and 85 C), CSA and shaper extracted, with the channel's wire loads between the blocks.

| condition | samples | mean (mV) | sigma (mV) | 95% interval of sigma (mV) |
|---|---|---|---|---|
| tt temp 0 vdd 1.08 | 200 | 0.22 | 3.35 | 3.05 to 3.71 |
| tt temp 85 vdd 1.08 | 200 | 2.15 | 3.52 | 3.21 to 3.90 |

Run 2026-12-24 07:36 to 07:52 UTC. Both sigmas and their 95% intervals are under the 4 mV target.
The locked row's 30 samples (seeds 1 to 30) give 2.60 mV (0 C) and 2.73 mV (85 C) in the results
run (signoff run of 2026-12-24 06:40 UTC); a 30-sample sigma is known only to about +-25% (95%).
Adding the shaper's three Rd segments changed every seed's draws, so these samples are not the
ones of the runs before, which gave 3.65 and 3.74 mV over 200 samples and 4.11 and 4.21 mV over
30 (doc/failures.md, channel 11). The discriminator alone is 3.45 to 3.70 mV at its firing trip
over the corners (120 seeds, ip/kabrel_disc.md) against its 2.5 mV budget.
