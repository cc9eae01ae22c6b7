#!/usr/bin/env python3
"""Run one project bench by hand, outside signoff, at a hand corner (benches/hand/corner_*.inc).

    python3 tools/hand_run.py BENCH CORNER FOLDER [CELL=PATH ...] [--param NAME=VALUE ...]
                              [--hits INCLUDE] [--mismatch SEED] [--no-post]

For block work, the margin runs and the crossings (ss with bcs passives, and so on), which the
locked corners do not list. FOLDER gets run.sp (the corner header, the leaf cells from ip/ or
from CELL=PATH overrides, then benches/BENCH.sp with $ROOT set to the project's root) and
.spiceinit; ngspice runs there on one thread and the bench's post script prints its figures.
--hits swaps the bench's generated hit include (benches/inc/*_hits.inc) for another one;
--mismatch takes the kit's *_mismatch sections (MOS, resistors, capacitors) of the corner
with .options seed=SEED, as signoff's mismatch samples do.
The figures of a hand run are not sign-off figures. Exits non-zero if ngspice or the post
script fails."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["kabrel_bias", "kabrel_csa", "kabrel_shaper", "kabrel_disc"]
POST = {"frames": "post_frames.py", "pulse": "post_pulse.py", "noise": "post_noise.py",
        "offset": "post_offset.py", "loops": "post_loops.py", "startup": "post_startup.py"}


def run_ngspice(folder, text, deck="run.sp", log="run.log"):
    """Write text to FOLDER/deck with the hand start-up file (benches/hand/spiceinit, one thread)
    as FOLDER/.spiceinit, run ngspice in batch mode there, and keep its output in FOLDER/log.
    Returns ngspice's exit code and its output."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    with open(os.path.join(ROOT, "benches", "hand", "spiceinit")) as src, \
            open(os.path.join(folder, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(output)
    return result.returncode, output


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    bench, corner, folder = argv[:3]
    cells = {c: os.path.join(ROOT, "ip", c + ".spice") for c in CELLS}
    params = []
    hits = seed = None
    post_wanted = True
    rest = argv[3:]
    while rest:
        item = rest.pop(0)
        if item == "--param":
            params.append(rest.pop(0))
            continue
        if item == "--hits":
            hits = os.path.abspath(rest.pop(0))
            continue
        if item == "--mismatch":
            seed = int(rest.pop(0))
            continue
        if item == "--no-post":
            post_wanted = False
            continue
        name, _, path = item.partition("=")
        if name not in cells or not path:
            sys.exit(f"hand_run: unknown override {item!r}")
        cells[name] = os.path.abspath(path)
    header = os.path.join(ROOT, "benches", "hand", f"corner_{corner}.inc")
    deck = os.path.join(ROOT, "benches", bench + ".sp")
    for path in [header, deck] + list(cells.values()):
        if not os.path.isfile(path):
            sys.exit(f"hand_run: no {path}")
    if hits and not os.path.isfile(hits):
        sys.exit(f"hand_run: no {hits}")
    text = open(deck).read()
    if hits:
        text, swapped = re.subn(r"\$ROOT/benches/inc/\w+_hits\.inc", hits, text)
        if swapped != 1:
            sys.exit(f"hand_run: {deck} has no single hit include to swap")
    lines = text.replace("$ROOT", ROOT).splitlines()
    # drop the bench's includes of leaf cells: the chosen ones come first
    leaf = re.compile(r"^\.include\s+\S*/ip/(" + "|".join(CELLS) + r")\.spice\s*$", re.I)
    body = [line for line in lines[1:] if not leaf.match(line)]
    head = [f".include {header}"]
    if seed is not None:
        corner_text = open(header).read()
        corner_text, swapped = re.subn(r"(corner(?:MOSlv|RES|CAP)\.lib\s+(?:mos|res|cap)_\w+)\b",
                                       r"\1_mismatch", corner_text)
        if swapped != 3:
            sys.exit(f"hand_run: {header} lacks one of its MOS, RES and CAP sections to take the mismatch of")
        head = [line for line in corner_text.splitlines() if line.strip()] + [f".options seed={seed}"]
    text = [lines[0]] + head + [f".include {p}" for p in cells.values()]
    text += body[:-1] if body and body[-1].strip().lower() == ".end" else body
    text += [f".param {p}" for p in params] + [".end"]
    returncode, _ = run_ngspice(folder, "\n".join(text) + "\n")
    if returncode != 0:
        sys.exit(f"hand_run: ngspice failed, see {folder}/run.log")
    if not post_wanted:
        return 0
    post = subprocess.run([sys.executable, os.path.join(ROOT, "tools", POST[bench])],
                          env=dict(os.environ, SIGNOFF_DIR=os.path.abspath(folder)))
    return post.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
