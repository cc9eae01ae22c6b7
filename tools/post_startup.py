#!/usr/bin/env python3
"""Post script of benches/startup.sp: the hit pattern after the supply ramp, judged frame
by frame, and the start-up branch's current once the bias is up."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402

PATTERN = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       "tests", "cases", "frames_pattern.txt")


def startup_figures(table, hits):
    t = km.column(table, "time")
    tframe = km.column(table, "v(tfmark)")[0] * 1e-9
    thits = km.column(table, "v(thmark)")[0] * 1e-6
    vdd_end = km.mean_over(t, km.column(table, "v(vdd)"), thits - 1e-6, thits)
    # frames counted from thits: shift the time scale so that frame 0 starts at 0
    shifted = [x - thits for x in t]
    keep = [i for i, x in enumerate(shifted) if x >= -tframe]
    if not keep:
        raise km.MeasureError("the record stops before the hit pattern")
    ts = [shifted[i] for i in keep]
    dout = [km.column(table, "v(dout)")[i] for i in keep]
    counts = km.edges_per_frame(ts, dout, vdd_end / 2, tframe, 0, len(hits))
    before = (thits - 1e-6, thits)
    return {
        "wrong_frames": km.wrong_frames(counts, hits),
        "i_startup_na": -1e9 * km.mean_over(t, km.column(table, "i(vsu)"), *before),
        "idd_ua": -1e6 * km.mean_over(t, km.column(table, "i(vdd)"), *before),
    }


def main():
    pattern = km.read_pattern(PATTERN)
    if "startup" not in pattern:
        raise km.MeasureError(f"{PATTERN}: no 'startup' line")
    figures = startup_figures(km.read_table(os.path.join(km.data_dir(), "startup.dat")),
                              pattern["startup"])
    for name in ("wrong_frames", "i_startup_na", "idd_ua"):
        km.emit(name, figures[name])


if __name__ == "__main__":
    km.run_main(main)
