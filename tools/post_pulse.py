#!/usr/bin/env python3
"""Post script of benches/pulse.sp: reads pulse.dat from the run folder and prints the
range-A and range-B shaper peaks, their ratio, recovery times, CSA steps and pulse gains."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402


def pulse_bench_figures(table):
    t = km.column(table, "time")
    t_hit = km.column(table, "v(thmark)")[0] * 1e-9
    out = {}
    for side in ("a", "b"):
        sh = km.pulse_figures(t, km.column(table, f"v(x{side}.sh_out)"), t_hit)
        step = km.step_height(t, km.column(table, f"v(x{side}.csa_out)"), t_hit)
        if step <= 0:
            raise km.MeasureError(f"range {side.upper()}: the CSA output does not rise after the hit")
        out[f"peak_{side}_mv"] = 1e3 * sh["peak"]
        out[f"settle_{side}_ns"] = 1e9 * sh["settle"]
        out[f"tpeak_{side}_ns"] = 1e9 * (sh["t_peak"] - t_hit)
        out[f"csa_step_{side}_mv"] = 1e3 * step
        out[f"gain_{side}"] = sh["peak"] / step
        out[f"baseline_{side}"] = sh["baseline"]
    vref = km.mean_over(t, km.column(table, "v(vrefa)"), t_hit - 2e-9, t_hit)
    out["range_ratio"] = out["peak_b_mv"] / out["peak_a_mv"]
    out["baseline_a_mv"] = 1e3 * (out.pop("baseline_a") - vref)
    out.pop("baseline_b")
    return out


def main():
    table = km.read_table(os.path.join(km.data_dir(), "pulse.dat"))
    figures = pulse_bench_figures(table)
    for name in ("peak_a_mv", "peak_b_mv", "range_ratio", "settle_a_ns", "settle_b_ns",
                 "tpeak_a_ns", "tpeak_b_ns", "csa_step_a_mv", "csa_step_b_mv", "gain_a", "gain_b",
                 "baseline_a_mv"):
        km.emit(name, figures[name])


if __name__ == "__main__":
    km.run_main(main)
