#!/usr/bin/env python3
"""Error rate of the model against threshold and against hit charge, at one corner.

    python3 tools/model_sweep.py RUN_FOLDER CORNER [--frames N] [-j JOBS] [--out FOLDER]

RUN_FOLDER is a signoff run folder whose model bench ran at CORNER (it holds
spec/model/CORNER/model_params.txt). The model (build/model/kabrel_model) counts wrong frames over
N seeded frames at 30% occupancy with the offset 3 sigma toward and away from VTH: thresholds 60 to
130 mV at 160 aC, then 140, 160 and 200 aC at 90 mV. Writes FOLDER/threshold.csv and
FOLDER/charge.csv (default FOLDER build/model_sweep) with both counts and their 95% Poisson upper
bounds. Any run that fails, or counts fewer frames than asked, fails the sweep."""

import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit as fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "kabrel_model")
THRESHOLDS_MV = [60, 70, 80, 90, 100, 110, 120, 130]
CHARGES_AC = [140, 160, 200]


def count(params, frames, threshold_mv, charge_ac):
    command = [MODEL, f"+params={params}", f"+frames={frames}", "+leadin=1000", "+occupancy=0.3", "+seed=1",
               f"+charge_ac={charge_ac}", f"+threshold_mv={threshold_mv}", "+offset_sigmas=3", "+range=0"]
    result = subprocess.run(command, capture_output=True, text=True)
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    if result.returncode != 0 or got.get("frames") != frames:
        raise SystemExit(f"model_sweep: run at {threshold_mv} mV, {charge_ac} aC failed:\n{result.stdout}{result.stderr}")
    return got


def row(corner, key, frames, got):
    toward, away = int(got["errors_toward"]), int(got["errors_away"])
    return (f"{corner},{key:g},{frames},{toward},{away},"
            f"{1e6 * fit.poisson_upper(toward) / frames:.6g},{1e6 * fit.poisson_upper(away) / frames:.6g}")


def main(argv):
    args = list(argv)
    frames, jobs, out = 10_000_000, 4, os.path.join(ROOT, "build", "model_sweep")
    for flag in ("--frames", "-j", "--out"):
        if flag in args:
            i = args.index(flag)
            value = args[i + 1]
            del args[i:i + 2]
            if flag == "--frames":
                frames = int(value)
            elif flag == "-j":
                jobs = int(value)
            else:
                out = value
    if len(args) != 2:
        raise SystemExit(__doc__)
    folder, corner = args
    params = os.path.join(folder, "spec", "model", corner, "model_params.txt")
    for path in (params, MODEL):
        if not os.path.isfile(path):
            raise SystemExit(f"model_sweep: missing {path}")
    os.makedirs(out, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        by_threshold = [pool.submit(count, params, frames, t, 160) for t in THRESHOLDS_MV]
        by_charge = [pool.submit(count, params, frames, 90, q) for q in CHARGES_AC]
        header = "corner,{},frames,errors_toward,errors_away,upper95_toward_ppm,upper95_away_ppm\n"
        with open(os.path.join(out, "threshold.csv"), "w") as handle:
            handle.write(header.format("threshold_mv"))
            for t, job in zip(THRESHOLDS_MV, by_threshold):
                handle.write(row(corner, t, frames, job.result()) + "\n")
        with open(os.path.join(out, "charge.csv"), "w") as handle:
            handle.write(header.format("charge_ac"))
            for q, job in zip(CHARGES_AC, by_charge):
                handle.write(row(corner, q, frames, job.result()) + "\n")
    print(open(os.path.join(out, "threshold.csv")).read() + open(os.path.join(out, "charge.csv")).read())


if __name__ == "__main__":
    main(sys.argv[1:])
