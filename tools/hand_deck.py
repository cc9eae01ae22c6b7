#!/usr/bin/env python3
"""Run a block's hand bench (benches/hand/*.sp) at a hand corner, in a folder of one's own.

    python3 tools/hand_deck.py benches/hand/csa_step.sp ss_cold FOLDER

The deck's .include and .lib paths are relative to the deck's own folder; the copy written to
FOLDER/run.sp has them made absolute, with corner_tt.inc replaced by corner_CORNER.inc (the
hand corner headers: kit models, passives corner, .temp and .param vdd). The kit's start-up
file benches/hand/spiceinit becomes FOLDER/.spiceinit (one thread). ngspice runs in FOLDER, so
files that the deck writes land there; its output goes to FOLDER/run.log and is printed."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hand_run import run_ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def main(argv):
    if len(argv) != 3 or argv[1] not in CORNERS:
        sys.exit(__doc__)
    deck, corner, folder = os.path.abspath(argv[0]), argv[1], os.path.abspath(argv[2])
    base = os.path.dirname(deck)
    out = []
    for line in open(deck):
        m = re.match(r"^(\.include|\.lib)\s+(\S+)(.*)$", line.rstrip("\n"), re.I)
        if m:
            path = m.group(2).strip("'\"").replace("corner_tt.inc", f"corner_{corner}.inc")
            if not os.path.isabs(path):
                path = os.path.normpath(os.path.join(base, path))
            if not os.path.isfile(path):
                sys.exit(f"hand_deck: {deck}: no {path}")
            line = f"{m.group(1)} {path}{m.group(3)}\n"
        out.append(line)
    returncode, log = run_ngspice(folder, "".join(out))
    print(log)
    return returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
