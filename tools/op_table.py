#!/usr/bin/env python3
"""Operating point of every transistor of the channel at one corner (a hand run outside CI).

    python3 tools/op_table.py ss_cold [tt ...]

For each corner it writes build/hand/op_CORNER/op.sp: the whole channel at rest, wired by the
frames bench's own lines (benches/frames.sp without its hit include, analyses and output: range A,
VREF 0.70 V, VTH 0.61 V, 50 fF detector, 10 fF on DOUT), with the hand
corner header benches/hand/corner_CORNER.inc, runs ngspice's .op on one thread, and prints a
markdown table: per device Vgs, Vds, Vds,sat, the margin |Vds| - |Vds,sat|, Id and gm, with the
devices under 50 mV of margin marked. The devices are read from the ip/ files; a device whose
values ngspice cannot give, or an operating point that fell back to a transient one, fails."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from hand_run import ROOT, run_ngspice  # noqa: E402

BLOCKS = [("xbias", "kabrel_bias"), ("xcsa", "kabrel_csa"), ("xsh", "kabrel_shaper"),
          ("xdisc", "kabrel_disc")]
PARAMS = ["vgs", "vds", "vdss", "ids", "gm"]
MARGIN = 0.050


def devices(cell):
    """(instance, model) of each MOS line of ip/CELL.spice."""
    found = []
    for raw in open(os.path.join(ROOT, "ip", cell + ".spice")):
        line = raw.split("$", 1)[0].strip()
        m = re.match(r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\b", line, re.I)
        if m:
            found.append((m.group(1).lower(), m.group(2).lower()))
    if not found:
        sys.exit(f"op_table: no MOS found in ip/{cell}.spice")
    return found


def frames_wiring(path=os.path.join(ROOT, "benches", "frames.sp")):
    """The frames bench's parameters, sources and channel instance: every line but its title,
    includes, comments, analyses, saves and control section (at rest there are no hits)."""
    kept, in_control = [], False
    for raw in open(path).read().splitlines()[1:]:
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if word in (".control", ".endc"):
            in_control = word == ".control"
            continue
        if in_control or not line or word.startswith("*") or word in (".include", ".save", ".tran", ".end"):
            continue
        kept.append(line)
    if not any(line.lower().startswith("xch ") for line in kept):
        sys.exit(f"op_table: {path} has no channel instance Xch")
    return kept


def deck(corner):
    lines = [f"kabrel channel operating point at {corner}",
             f".include {ROOT}/benches/hand/corner_{corner}.inc"]
    lines += [f".include {ROOT}/ip/{cell}.spice" for _, cell in BLOCKS]
    lines += [f".include {ROOT}/ip/kabrel_channel.spice"] + frames_wiring()
    lines += [".control", "op"]
    order = []
    for inst, cell in BLOCKS:
        for dev, model in devices(cell):
            name = f"xch.{inst}.{dev}"
            base = f"@n.{name}.n{model}"
            for k, p in enumerate(PARAMS):
                lines.append(f"let op_{len(order)}_{k} = {base}[{p}]")
            lines.append("echo \"OPROW " + name + " " + model[-4:] + " "
                         + " ".join(f"$&op_{len(order)}_{k}" for k in range(len(PARAMS))) + "\"")
            order.append(name)
    for node in ("xch.csa_out", "xch.csa_loop", "in", "xch.sh_out", "xch.ib_csa", "xch.ib_sh",
                 "xch.ib_disc", "dout"):
        lines.append(f"let nv = v({node})")
        lines.append(f"echo \"OPNODE {node} $&nv\"")
    lines += ["let isup = -i(vdd)", "echo \"OPSUPPLY $&isup\"", ".endc", ".end"]
    return "\n".join(lines) + "\n", order


def run(corner):
    folder = os.path.join(ROOT, "build", "hand", f"op_{corner}")
    text, order = deck(corner)
    returncode, log = run_ngspice(folder, text, deck="op.sp", log="op.log")
    if returncode != 0 or "transient op" in log.lower():
        sys.exit(f"op_table: the operating point at {corner} failed or fell back to a transient one "
                 f"(see {folder}/op.log)")
    rows = {}
    nodes, supply = [], None
    for line in log.splitlines():
        parts = line.split()
        if parts[:1] == ["OPROW"]:
            try:
                rows[parts[1]] = (parts[2], [float(x) for x in parts[3:]])
            except ValueError:
                sys.exit(f"op_table: unreadable values for {parts[1]}: {line}")
        elif parts[:1] == ["OPNODE"]:
            nodes.append((parts[1], float(parts[2])))
        elif parts[:1] == ["OPSUPPLY"]:
            supply = float(parts[1])
    missing = [n for n in order if n not in rows or len(rows[n][1]) != len(PARAMS)]
    if missing or supply is None:
        sys.exit(f"op_table: no values for {missing or 'the supply'} at {corner}")
    print(f"### Operating point at {corner} (channel at rest, range A)\n")
    print(f"Supply current {supply * 1e6:.1f} uA. Nodes: "
          + ", ".join(f"{n} {v:.3f} V" for n, v in nodes) + ".\n")
    print("| device | type | Vgs (V) | Vds (V) | Vds,sat (V) | margin (mV) | Id (uA) | gm (uS) | |")
    print("|---|---|---|---|---|---|---|---|---|")
    low = 0
    for name in order:
        kind, (vgs, vds, vdss, ids, gm) = rows[name]
        margin = abs(vds) - abs(vdss)
        flag = "under 50 mV" if margin < MARGIN else ""
        low += bool(flag)
        print(f"| {name[4:]} | {kind} | {vgs:.3f} | {vds:.3f} | {vdss:.3f} | {1e3 * margin:.0f} | "
              f"{1e6 * abs(ids):.3g} | {1e6 * gm:.3g} | {flag} |")
    print(f"\n{low} of {len(order)} devices under {1e3 * MARGIN:.0f} mV of margin at rest "
          "(switches, diodes, cascode-gate and replica devices are not meant to be saturated).\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    for name in sys.argv[1:]:
        run(name)
