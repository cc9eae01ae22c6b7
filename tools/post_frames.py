#!/usr/bin/env python3
"""Post script of benches/frames.sp: reads frames.dat from the run folder and prints
wrong_frames, power_mw, csa_shift_mv, least_excursion_mv and latest_fall_ns, with the
lead-in's own count and the empty frames' largest excursion beside them."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402

PATTERN = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       "tests", "cases", "frames_pattern.txt")


def frames_figures(table, leadin, counted):
    t = km.column(table, "time")
    dout = km.column(table, "v(dout)")
    vdd = km.mean_over(t, km.column(table, "v(vdd)"), t[0], t[-1])
    tframe = km.column(table, "v(tfmark)")[0] * 1e-9
    csa = km.column(table, "v(xch.csa_out)")
    idd = km.column(table, "i(vdd)")
    first = len(leadin)
    counts = km.edges_per_frame(t, dout, vdd / 2, tframe, first, len(counted))
    lead_counts = km.edges_per_frame(t, dout, vdd / 2, tframe, 0, first)
    start, stop = first * tframe, (first + len(counted)) * tframe
    supply = [-vdd * i for i in idd]        # the source's current is negative while it delivers
    rest = km.mean_over(t, csa, t[0], t[0] + 0.5e-9)
    vref = km.mean_over(t, km.column(table, "v(vref)"), t[0], t[-1])
    depth = km.frame_excursions(t, km.column(table, "v(xch.sh_out)"), vref, tframe, first, len(counted))
    hit_depth = [d for d, hit in zip(depth, counted) if hit]
    empty_depth = [d for d, hit in zip(depth, counted) if not hit]
    if not hit_depth or not empty_depth:
        raise km.MeasureError("the counted pattern needs hit frames and empty frames")
    fall = km.latest_fall(t, dout, vdd / 2, tframe, first, len(counted))
    return {
        "excursions_mv": [1e3 * d for d in depth],
        "least_excursion_mv": 1e3 * min(hit_depth),
        "empty_excursion_mv": 1e3 * max(empty_depth),
        "latest_fall_ns": None if fall is None else 1e9 * fall,
        "wrong_frames": km.wrong_frames(counts, counted),
        "power_mw": 1e3 * km.mean_over(t, supply, start, stop),
        "csa_shift_mv": 1e3 * (km.mean_over(t, csa, start, stop) - rest),
        "leadin_wrong_frames": km.wrong_frames(lead_counts, leadin),
        "counted_edges": sum(counts),
    }


def main():
    pattern = km.read_pattern(PATTERN)
    for key in ("leadin", "counted"):
        if key not in pattern:
            raise km.MeasureError(f"{PATTERN}: no '{key}' line")
    table = km.read_table(os.path.join(km.data_dir(), "frames.dat"))
    figures = frames_figures(table, pattern["leadin"], pattern["counted"])
    print("counted pattern: " + " ".join(map(str, pattern["counted"])))
    for name in ("wrong_frames", "power_mw", "csa_shift_mv", "least_excursion_mv", "empty_excursion_mv",
                 "latest_fall_ns", "leadin_wrong_frames", "counted_edges"):
        if figures[name] is None:
            # no edge rose: wrong_frames counts the missed hits, and the latest_fall row gets no value
            print(f"{name} not measured: no DOUT edge rises in the counted frames")
            continue
        km.emit(name, figures[name])


if __name__ == "__main__":
    km.run_main(main)
