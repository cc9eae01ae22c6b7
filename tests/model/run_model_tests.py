#!/usr/bin/env python3
"""Self-checking tests of the real-number model: short runs in Icarus, and one run in Icarus and
Verilator that must print the same figures.

    python3 tests/model/run_model_tests.py build/model

The folder holds kabrel_icarus.vvp and kabrel_model (make model). Each test prints PASS or FAIL
with its reason; any FAIL, or a run that cannot start, exits 1."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params.txt")
PATTERN = os.path.join(ROOT, "tests", "cases", "frames_pattern.txt")
BASE = ["+charge_ac=160", "+threshold_mv=90", "+range=0"]


def run(command, timeout=600):
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    text = result.stdout + result.stderr
    figures = {m.group(1): int(float(m.group(2))) if m.group(1) != "checksum_v" else m.group(2)
               for m in re.finditer(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, text, figures


def pattern_bits():
    bits = {}
    for line in open(PATTERN):
        line = line.split("#", 1)[0].strip()
        if ":" in line:
            key, _, rest = line.partition(":")
            bits[key.strip()] = [int(b) for b in rest.split()]
    return bits["leadin"], bits["counted"]


def params_without(folder, name, value=None):
    """A copy of the test parameters with one line dropped, or set to value."""
    path = os.path.join(folder, f"params_{name}_{value}.txt")
    with open(PARAMS) as src, open(path, "w") as dst:
        for line in src:
            if line.split()[:1] == [name]:
                if value is not None:
                    dst.write(f"{name} {value}\n")
                continue
            dst.write(line)
    return path


def main(folder):
    icarus = ["vvp", "-n", os.path.join(folder, "kabrel_icarus.vvp")]
    verilator = [os.path.join(folder, "kabrel_model")]
    for path in (icarus[-1], verilator[0], PARAMS, PATTERN):
        if not os.path.isfile(path):
            print(f"FAIL setup: missing {path} (make model builds the model)")
            return 1
    work = tempfile.mkdtemp(prefix="kabrel_model_tests_")
    leadin, counted = pattern_bits()
    listed = os.path.join(work, "pattern.txt")
    with open(listed, "w") as handle:
        handle.write(" ".join(map(str, leadin + counted + [0])) + "\n")
    quiet = [f"+params={PARAMS}", f"+pattern={listed}", f"+leadin={len(leadin)}", "+noise=0", "+offset_sigmas=0"]
    failures = []

    def check(name, condition, detail):
        print(f"{'PASS' if condition else 'FAIL'} {name}: {detail}")
        if not condition:
            failures.append(name)

    # COUNTS ON THE FRAMES PATTERN, NO NOISE
    code, text, got = run(icarus + quiet + BASE)
    hits = sum(counted) + 0
    check("pattern_counts", code == 0 and got.get("errors_toward") == 0 and got.get("errors_away") == 0
          and got.get("edges_toward") == hits and got.get("hit_frames") == hits and got.get("frames") == len(counted) + 1,
          f"exit {code}, wrong frames {got.get('errors_toward')}/{got.get('errors_away')}, "
          f"edges {got.get('edges_toward')} for {hits} hits")

    # A THRESHOLD BEYOND EVERY PULSE: EVERY HIT MISSED
    code, text, got = run(icarus + quiet + ["+charge_ac=160", "+threshold_mv=400", "+range=0"])
    check("threshold_out_of_reach", code == 0 and got.get("missed_toward") == hits and got.get("errors_toward") == hits
          and got.get("edges_toward") == 0 and got.get("false_toward") == 0,
          f"exit {code}, missed {got.get('missed_toward')} of {hits}, edges {got.get('edges_toward')}")

    # A MISSING PARAMETER FILE, A MISSING PARAMETER, A MISSING SETTING
    code, text, _ = run(icarus + [f"+params={os.path.join(work, 'none.txt')}", f"+pattern={listed}"] + BASE)
    check("missing_parameter_file", code != 0 and "cannot open parameter file" in text, f"exit {code}")
    code, text, _ = run(icarus + [f"+params={params_without(work, 'disc_hyst_v')}", f"+pattern={listed}",
                                  "+offset_sigmas=0"] + BASE)
    check("missing_parameter", code != 0 and "parameter disc_hyst_v missing" in text, f"exit {code}")
    code, text, _ = run(icarus + [f"+params={PARAMS}", "+occupancy=0.3", "+offset_sigmas=3"] + BASE)
    check("missing_frames_setting", code != 0 and "no +frames= given" in text, f"exit {code}")

    # A SLOW NOISY EDGE INTO THE DISCRIMINATOR: ONE EDGE WITH THE HYSTERESIS, CHATTER WITHOUT (R7)
    bench = os.path.join(work, "disc_edge.vvp")
    code, text, _ = run(["iverilog", "-g2012", "-o", bench, os.path.join(ROOT, "model", "kabrel_model.sv"),
                         os.path.join(ROOT, "model", "kabrel_channel.sv"),
                         os.path.join(ROOT, "tests", "model", "tb_disc_edge.sv")])
    if code != 0:
        check("slow_noisy_edge", False, f"iverilog failed: {text.strip()[:200]}")
    else:
        code, text, with_h = run(["vvp", "-n", bench, f"+params={PARAMS}"])
        code0, text0, without = run(["vvp", "-n", bench, f"+params={params_without(work, 'disc_hyst_v', 0)}"])
        check("slow_noisy_edge", code == 0 and code0 == 0 and with_h.get("edges") == 1 and without.get("edges", 0) > 1,
              f"edges {with_h.get('edges')} with the file's hysteresis, {without.get('edges')} with none")

    # ICARUS AND VERILATOR AGREE ON THE SAME SEED AND PATTERN
    same = [f"+params={PARAMS}", "+frames=200", "+leadin=20", "+occupancy=0.3", "+seed=5", "+offset_sigmas=3"] + BASE
    code_i, text_i, got_i = run(icarus + same)
    code_v, text_v, got_v = run(verilator + same)
    check("icarus_verilator_agree", code_i == 0 and code_v == 0 and got_i and got_i == got_v,
          f"exits {code_i}/{code_v}, {len(got_i)} figures, differing: "
          f"{sorted(k for k in set(got_i) | set(got_v) if got_i.get(k) != got_v.get(k))}")

    print(f"model tests: {len(failures)} failed" + (f" ({', '.join(failures)})" if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
