#!/usr/bin/env python3
"""Error-rate margin of the channel at the hand corners (make margin; a hand run outside CI).

    python3 tools/margin.py [CORNER ...] [-j JOBS] [--samples N] [CELL=PATH ...]

For each corner (default: the five locked ones, as benches/hand/corner_*.inc gives them):
- the frames bench on the long seeded pattern of tests/cases/margin_pattern.txt (120 lead-in
  frames, then 300 margin frames at 30% occupancy), through benches/inc/margin_hits.inc;
- the noise bench, for sigma_noise at sh_out (its vn_rms_mv);
- the offset bench on N fixed-seed mismatch samples (seeds 1 to N, the kit's *_mismatch MOS,
  resistor and capacitor sections of that corner), for the offset's mean and sigma.
It prints, per corner, the wrong frames counted on transistors, the distribution of the hit
excursions below VREF, the latest DOUT fall, and the Gaussian estimate of wrong frames per frame
(tools/kabrel_margin.py) with the offset 3 sigma toward and away from VTH. CELL=PATH takes a
leaf cell from PATH (an extracted netlist, as `make margin` passes for the drawn blocks). Runs go
to build/margin/CORNER/. Any failed run fails the whole command."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_margin as kmg  # noqa: E402
import kabrel_measure as km  # noqa: E402
import post_frames  # noqa: E402
import post_noise  # noqa: E402
import post_offset  # noqa: E402
from hand_run import ROOT  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
THRESHOLD_MV = 90.0
PATTERN = os.path.join(ROOT, "tests", "cases", "margin_pattern.txt")
HITS = os.path.join(ROOT, "benches", "inc", "margin_hits.inc")


def hand_run(cells, bench, corner, folder, *extra):
    command = [sys.executable, os.path.join(ROOT, "tools", "hand_run.py"), bench, corner, folder,
               "--no-post", *cells, *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise km.MeasureError(f"{bench} at {corner} failed: {result.stdout}{result.stderr}".strip())
    return folder


def percentile(values, share):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(share * (len(ordered) - 1) + 0.5))]


def main(argv):
    corners, cells, jobs, samples = [], [], 6, 30
    while argv:
        item = argv.pop(0)
        if item == "-j":
            jobs = int(argv.pop(0))
        elif item == "--samples":
            samples = int(argv.pop(0))
        elif item in CORNERS:
            corners.append(item)
        elif "=" in item:
            cells.append(item)
        else:
            sys.exit(__doc__)
    corners = corners or CORNERS
    pattern = km.read_pattern(PATTERN)
    leadin, frames = pattern["leadin"], pattern["margin"]
    base = os.path.join(ROOT, "build", "margin")

    work = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for c in corners:
            folder = os.path.join(base, c)
            work[(c, "frames")] = pool.submit(hand_run, cells, "frames", c, os.path.join(folder, "frames"),
                                              "--hits", HITS)
            work[(c, "noise")] = pool.submit(hand_run, cells, "noise", c, os.path.join(folder, "noise"))
            for seed in range(1, samples + 1):
                work[(c, seed)] = pool.submit(hand_run, cells, "offset", c,
                                              os.path.join(folder, f"offset_{seed}"),
                                              "--mismatch", str(seed))
        done = {key: future.result() for key, future in work.items()}

    print(f"Margin run: `python3 tools/margin.py {' '.join(corners)}`, margin pattern of "
          f"{len(frames)} frames ({sum(frames)} hits) after a {len(leadin)}-frame lead-in, "
          f"offset from {samples} mismatch seeds per corner"
          + (f"; cells from {', '.join(cells)}" if cells else "") + ".\n")
    print("| corner | wrong frames | least hit excursion (mV) | 1% / median hit excursion (mV) | "
          "deepest empty frame (mV) | latest DOUT fall (ns) | sigma_noise (mV) | offset mean / sigma (mV) | "
          "needed, offset toward / away (mV) | errors per frame, toward / away (ppm) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for c in corners:
        table = km.read_table(os.path.join(done[(c, "frames")], "frames.dat"))
        fig = post_frames.frames_figures(table, leadin, frames)
        if fig["latest_fall_ns"] is None:
            raise km.MeasureError(f"no DOUT edge rises in the margin frames at {c}")
        noise_dir = done[(c, "noise")]
        noise = post_noise.noise_figures(km.read_table(os.path.join(noise_dir, "noise_tran.dat")),
                                         km.read_table(os.path.join(noise_dir, "noise_spec.dat")))
        offsets = [post_offset.offset_figures(km.read_table(os.path.join(done[(c, s)], "offset.dat")))
                   ["offset_mv"] for s in range(1, samples + 1)]
        spread = kmg.sigma_interval(offsets)
        depth = fig["excursions_mv"]
        hit_depth = [d for d, hit in zip(depth, frames) if hit]
        est = kmg.both_ways(depth, frames, THRESHOLD_MV, spread["mean"], spread["sigma"],
                            noise["vn_rms_mv"])
        print(f"| {c} | {fig['wrong_frames']} | {min(hit_depth):.1f} | "
              f"{percentile(hit_depth, 0.01):.1f} / {percentile(hit_depth, 0.5):.1f} | "
              f"{fig['empty_excursion_mv']:.1f} | {fig['latest_fall_ns']:.2f} | {noise['vn_rms_mv']:.2f} | "
              f"{spread['mean']:.2f} / {spread['sigma']:.2f} | "
              f"{est['needed_toward_mv']:.1f} / {est['needed_away_mv']:.1f} | "
              f"{1e6 * est['toward']:.3g} / {1e6 * est['away']:.3g} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (km.MeasureError, kmg.MarginError) as error:
        print(f"margin: {error}", file=sys.stderr)
        sys.exit(1)
