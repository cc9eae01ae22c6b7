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

RESULTS
