#!/usr/bin/env python3
"""Post script of benches/offset.sp: offset_mv = VREF - (VTH at DOUT's first rise), with
the shaper baseline (sh_out at rest) beside it."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402


def offset_figures(table):
    t = km.column(table, "time")
    vdd = km.mean_over(t, km.column(table, "v(vdd)"), t[0], t[-1])
    vref = km.mean_over(t, km.column(table, "v(vref)"), t[0], t[-1])
    trip = km.trip_point(t, km.column(table, "v(vth)"), km.column(table, "v(dout)"), vdd / 2)
    baseline = km.mean_over(t, km.column(table, "v(xch.sh_out)"), 40e-9, 50e-9)
    return {"offset_mv": 1e3 * (vref - trip), "baseline_mv": 1e3 * (baseline - vref),
            "trip_vth_v": trip}


def main():
    figures = offset_figures(km.read_table(os.path.join(km.data_dir(), "offset.dat")))
    for name in ("offset_mv", "baseline_mv", "trip_vth_v"):
        km.emit(name, figures[name])


if __name__ == "__main__":
    km.run_main(main)
