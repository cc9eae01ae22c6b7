#!/usr/bin/env python3
"""Spread of the channel offset over a long mismatch run (make offset-200; outside CI).

    python3 tools/offset_spread.py FOLDER

FOLDER is the --out folder of `signoff sim signoff/kabrel.toml offset --samples N`. Each
sample's post.log (FOLDER/spec/offset/<where>_sample_<k>/post.log) holds its offset_mv. For each
condition it prints the sample count, the mean, the sample sigma and its two-sided 95% interval
(tools/kabrel_margin.py). A sample without a readable offset_mv, or a condition with equal
samples, fails."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_margin as kmg  # noqa: E402

FIGURE = re.compile(r"^offset_mv = (\S+)$", re.M)


def read_samples(folder):
    base = os.path.join(folder, "spec", "offset")
    if not os.path.isdir(base):
        raise kmg.MarginError(f"{base}: no offset runs")
    groups = {}
    for name in sorted(os.listdir(base)):
        where, sep, number = name.rpartition("_sample_")
        if not sep or not number.isdigit():
            continue
        path = os.path.join(base, name, "post.log")
        text = open(path).read() if os.path.isfile(path) else ""
        found = FIGURE.findall(text)
        if len(found) != 1:
            raise kmg.MarginError(f"{path}: no single offset_mv line")
        try:
            groups.setdefault(where, []).append(float(found[0]))
        except ValueError:
            raise kmg.MarginError(f"{path}: offset_mv is not a number: {found[0]!r}") from None
    if not groups:
        raise kmg.MarginError(f"{base}: no sample folders")
    return groups


def main(argv):
    if len(argv) != 1:
        sys.exit(__doc__)
    print("| condition | samples | mean (mV) | sigma (mV) | 95% interval of sigma (mV) |")
    print("|---|---|---|---|---|")
    for where, values in read_samples(argv[0]).items():
        s = kmg.sigma_interval(values)
        print(f"| {where.replace('_', ' ')} | {s['n']} | {s['mean']:.2f} | {s['sigma']:.2f} | "
              f"{s['low']:.2f} to {s['high']:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except kmg.MarginError as error:
        print(f"offset_spread: {error}", file=sys.stderr)
        sys.exit(1)
