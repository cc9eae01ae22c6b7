#!/usr/bin/env python3
"""Post script of benches/loops.sp: loop gain of each loop by double injection, then its
low-frequency gain, unity-gain frequency and phase margin."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402

LOOPS = {"csa_a": "1", "csa_b": "2", "shaper": "3"}


def loops_figures(vrun, irun):
    f = km.column(vrun, "frequency")
    if f != km.column(irun, "frequency"):
        raise km.MeasureError("the two injection runs have different frequencies")
    out = {}
    for name, k in LOOPS.items():
        gain = km.double_injection(km.column(vrun, f"v(x{k})"), km.column(vrun, f"v(y{k})"),
                                   km.column(irun, f"i(vmx{k})"), km.column(irun, f"i(vmy{k})"))
        margins = km.loop_margins(f, gain)
        out[f"pm_{name}_deg"] = margins["pm"]
        out[f"ugf_{name}_mhz"] = margins["ugf"] / 1e6
        out[f"t0_{name}"] = margins["a0"]
    out["a0_csa"] = out["t0_csa_a"]
    return out


def main():
    folder = km.data_dir()
    figures = loops_figures(km.read_complex_table(os.path.join(folder, "loops_v.dat")),
                            km.read_complex_table(os.path.join(folder, "loops_i.dat")))
    for name in ("a0_csa", "pm_csa_a_deg", "ugf_csa_a_mhz", "pm_csa_b_deg", "ugf_csa_b_mhz",
                 "pm_shaper_deg", "ugf_shaper_mhz", "t0_shaper"):
        km.emit(name, figures[name])


if __name__ == "__main__":
    km.run_main(main)
