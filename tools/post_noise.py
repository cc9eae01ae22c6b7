#!/usr/bin/env python3
"""Post script of benches/noise.sp: ENC of range A as v_rms at the shaper output over the
peak per electron. v_rms integrates the .noise output spectrum (V/sqrt(Hz)) over its band."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402

ELECTRONS = 1000          # the bench's hit: 160 aC


def rms_from_spectrum(f, density):
    """sqrt of the integral of density^2 over f (trapezoids); f must rise."""
    if len(f) != len(density) or len(f) < 2:
        raise km.MeasureError("the noise spectrum is missing or too short")
    total = 0.0
    for i in range(1, len(f)):
        if f[i] <= f[i - 1]:
            raise km.MeasureError("the noise frequencies do not rise")
        if density[i] < 0 or density[i - 1] < 0:
            raise km.MeasureError("a negative noise density")
        total += 0.5 * (density[i] ** 2 + density[i - 1] ** 2) * (f[i] - f[i - 1])
    return math.sqrt(total)


def noise_figures(tran, spec):
    t = km.column(tran, "time")
    t_hit = km.column(tran, "v(thmark)")[0] * 1e-9
    pulse = km.pulse_figures(t, km.column(tran, "v(xch.sh_out)"), t_hit, window=20e-9)
    per_e = pulse["peak"] / ELECTRONS
    vrms = rms_from_spectrum(km.column(spec, "frequency"), km.column(spec, "onoise_spectrum"))
    return {"enc_e": vrms / per_e, "vn_rms_mv": 1e3 * vrms, "peak_per_e_uv": 1e6 * per_e}


def main():
    folder = km.data_dir()
    figures = noise_figures(km.read_table(os.path.join(folder, "noise_tran.dat")),
                            km.read_table(os.path.join(folder, "noise_spec.dat")))
    print("enc_e is an estimate from .noise (devices are silent in transient)")
    for name in ("enc_e", "vn_rms_mv", "peak_per_e_uv"):
        km.emit(name, figures[name])


if __name__ == "__main__":
    km.run_main(main)
