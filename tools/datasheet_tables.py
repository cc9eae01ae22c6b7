#!/usr/bin/env python3
"""Rewrite the generated sections of doc/datasheet.md from the run folders in build/.

    python3 tools/datasheet_tables.py                            (make datasheet)
    python3 tools/datasheet_tables.py --block-current CORNER FOLDER   (part of make views)

A missing run folder, a missing marker or a garbled line fails with its file named."""

import csv
import datetime
import hashlib
import json
import os
import re
import statistics
import subprocess
import sys
import tomllib

TOOLS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TOOLS)
sys.path.insert(0, TOOLS)

SCRIPT = "tools/datasheet_tables.py"
NOT_RUN = "not run yet"
NOT_MEASURED = "not measured"

# RUN FOLDERS AND THE COMMANDS THAT MAKE THEM
# (folder, command, make target)
EXTRACTED = ("build/signoff/kabrel", "signoff run signoff/kabrel.toml", "")
SCHEMATIC = ("build/views/schematic",
             "signoff sim signoff/kabrel.toml frames pulse noise offset loops startup "
             "--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --out build/views/schematic",
             "make views")
CROSSINGS = ("build/signoff/kabrel_crossings", "signoff run crossings/kabrel_crossings.toml",
             "make crossings")
OFFSET_200 = ("build/offset200",
              "signoff sim signoff/kabrel.toml offset --corner tt --samples 200 --out build/offset200",
              "make offset-200")
BLOCK_CURRENT = ("build/views/block_current_tt",
                 "python3 tools/datasheet_tables.py --block-current tt build/views/block_current_tt",
                 "make views")
LAYOUT = ("build/layout", "make layout", "")
CONFIG = "signoff/kabrel.toml"
CROSSINGS_CONFIG = "crossings/kabrel_crossings.toml"
PENDING = "signoff/pending"
DOC = "doc/datasheet.md"

# FIGURES OF EACH BENCH
# (figure as printed, condition, words, the model bench's figure for the same quantity)
BENCHES = {
    "frames": [
        ("wrong_frames", "", "counted frames with a wrong DOUT edge count", None),
        ("wrong_frames", "tframe=7.5e-09", "the same in 7.5 ns frames", None),
        ("power_mw", "", "mean supply power over the counted frames (mW)", None),
        ("csa_shift_mv", "", "CSA output shift at 30% occupancy (mV)", None),
        ("least_excursion_mv", "", "least depth of sh_out below VREF in a hit frame (mV)", None),
        ("empty_excursion_mv", "", "greatest depth of sh_out below VREF in an empty frame (mV)", None),
        ("latest_fall_ns", "", "latest DOUT fall after its frame's start (ns)", None),
        ("leadin_wrong_frames", "", "lead-in frames with a wrong edge count", None),
        ("leadin_wrong_frames", "tframe=7.5e-09", "the same in 7.5 ns frames", None),
        ("counted_edges", "", "DOUT rising edges in the counted frames", None),
    ],
    "pulse": [
        ("peak_a_mv", "", "shaper peak, range A, 1000 e- (mV)", "model_peak_a_mv"),
        ("peak_b_mv", "", "shaper peak, range B, 1000 e- (mV)", None),
        ("range_ratio", "", "peak B over peak A", "model_range_ratio"),
        ("settle_a_ns", "", "range A, peak to within 5% of the peak (ns)", "model_settle_a_ns"),
        ("settle_b_ns", "", "range B, peak to within 5% of the peak (ns)", "model_settle_b_ns"),
        ("tpeak_a_ns", "", "range A, hit start to peak (ns)", None),
        ("tpeak_b_ns", "", "range B, hit start to peak (ns)", None),
        ("csa_step_a_mv", "", "CSA output step, range A (mV)", None),
        ("csa_step_b_mv", "", "CSA output step, range B (mV)", None),
        ("gain_a", "", "shaper peak over CSA step, range A", None),
        ("gain_b", "", "shaper peak over CSA step, range B", None),
        ("baseline_a_mv", "", "shaper baseline less VREF at rest (mV)", None),
    ],
    "noise": [
        ("enc_e", "", "ENC, range A, 50 fF detector, from .noise (e-)", None),
        ("vn_rms_mv", "", "rms noise at sh_out (mV)", None),
        ("peak_per_e_uv", "", "shaper peak per electron (uV)", None),
    ],
    "loops": [
        ("a0_csa", "", "CSA open-loop gain at low frequency, range A", None),
        ("pm_csa_a_deg", "", "CSA loop phase margin, range A (deg)", None),
        ("ugf_csa_a_mhz", "", "CSA loop unity-gain frequency, range A (MHz)", None),
        ("pm_csa_b_deg", "", "CSA loop phase margin, range B (deg)", None),
        ("ugf_csa_b_mhz", "", "CSA loop unity-gain frequency, range B (MHz)", None),
        ("pm_shaper_deg", "", "shaper loop phase margin (deg)", None),
        ("ugf_shaper_mhz", "", "shaper loop unity-gain frequency (MHz)", None),
        ("t0_shaper", "", "shaper loop gain at low frequency", None),
    ],
    "startup": [
        ("wrong_frames", "", "frames with a wrong edge count after the supply ramp", None),
        ("i_startup_na", "", "start-up branch current once the bias is up (nA)", None),
        ("idd_ua", "", "VDD current at rest after start-up (uA)", None),
    ],
}
MODEL = [
    ("error_ppm", "wrong frames per frame, 95% upper bound, the larger offset direction (ppm)"),
    ("errors_toward", "wrong frames, offset toward VTH"),
    ("errors_away", "wrong frames, offset away from VTH"),
    ("frames", "frames run"),
    ("peak_error_pct", "range-A peak, model against transistors (%)"),
    ("transistor_peak_a_mv", "range-A peak of the bench's own transistor run (mV)"),
    ("excursion_error_pct", "hit excursions, model against transistors (%)"),
]

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
NOT_MEASURED_LINE = re.compile(r"^(\w+) not measured\b")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class DatasheetError(Exception):
    """An input that cannot give a table."""


# READING

def number(text, where):
    text = text.strip()
    if not NUMBER.match(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def read_figures(path):
    """The `name = number` lines of a bench log; `name not measured` lines give None."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    figures = {}
    for k, raw in enumerate(open(path), 1):
        line = raw.strip()
        found = FIGURE_LINE.match(line)
        missing = NOT_MEASURED_LINE.match(line)
        if not found and not missing:
            continue
        name = (found or missing).group(1)
        if name in figures:
            raise DatasheetError(f"{path}:{k}: {name} printed twice")
        figures[name] = number(found.group(2), f"{path}:{k}") if found else None
    return figures


def need(figures, name, path):
    """A figure that a log must hold (None where the log says it was not measured)."""
    if name not in figures:
        raise DatasheetError(f"{path}: no {name}")
    return figures[name]


def parse_where(text):
    """'tt temp=0 vdd=1.08, sigma of 30 samples' -> ('tt', 'temp=0 vdd=1.08', 'sigma of 30 samples')."""
    place, _, statistic = text.partition(", ")
    words = place.split()
    if not words or any("=" not in w for w in words[1:]):
        raise DatasheetError(f"unreadable place {text!r}")
    return words[0], " ".join(sorted(words[1:])), statistic.strip()


def read_values(path):
    """signoff's spec/values.csv: {(row, corner, condition, statistic): value}."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: not signoff's values header (row,where,value,unit,netlist)")
    for k, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != 5 or not fields[0]:
            raise DatasheetError(f"{path}:{k}: garbled line {','.join(fields)!r}")
        try:
            key = (fields[0],) + parse_where(fields[1])
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{k}: {error}") from None
        if key in values:
            raise DatasheetError(f"{path}:{k}: {fields[0]} at {fields[1]} given twice")
        values[key] = number(fields[2], f"{path}:{k}")
    return values


def load_config(root, name):
    """A signoff configuration with its included files: corners, cells and rows."""
    path = os.path.join(root, name)
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "cell": [], "spec": []}
    include = data.get("include", [])
    for part in [include] if isinstance(include, str) else include:
        for key, items in load_config(root, part).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    if not merged["corner"]:
        raise DatasheetError(f"{path} lists no corners")
    return merged


def file_times(folder):
    times = [os.path.getmtime(os.path.join(base, f))
             for base, _, files in os.walk(folder) for f in files]
    if not times:
        raise DatasheetError(f"{folder} holds no files")
    return min(times), max(times)


def when(first, last=None):
    """'2026-12-23 07:00 to 07:04 UTC' from two file times; one time gives one date."""
    last = first if last is None else last
    a = datetime.datetime.fromtimestamp(first, datetime.timezone.utc)
    b = datetime.datetime.fromtimestamp(last, datetime.timezone.utc)
    if a.date() != b.date():
        return f"{a:%Y-%m-%d %H:%M} to {b:%Y-%m-%d %H:%M} UTC"
    if f"{a:%H:%M}" == f"{b:%H:%M}":
        return f"{a:%Y-%m-%d %H:%M} UTC"
    return f"{a:%Y-%m-%d %H:%M} to {b:%H:%M} UTC"


class Run:
    """One run folder of signoff (run or sim): its values, bench logs, dates and cell views."""

    def __init__(self, root, source, view=""):
        self.rel, self.command, self.target = source
        self.folder = os.path.join(root, self.rel)
        self.view = view
        if not os.path.isdir(self.folder):
            raise DatasheetError(f"no run folder {self.rel}: run {self.named} first")
        self._values = None

    @property
    def named(self):
        return f"`{self.command}`" + (f" ({self.target})" if self.target else "")

    @property
    def values(self):
        if self._values is None:
            self._values = read_values(os.path.join(self.folder, "spec", "values.csv"))
        return self._values

    def case(self, bench, case):
        return os.path.join(self.folder, "spec", bench, case)

    def figures(self, bench, case, log="post.log"):
        return read_figures(os.path.join(self.case(bench, case), log))

    def has(self, bench, case=""):
        return os.path.isdir(self.case(bench, case))

    def date(self, bench=None):
        folder = self.case(bench, "") if bench else self.folder
        if not os.path.isdir(folder):
            raise DatasheetError(f"no {folder}: run `{self.command}` first")
        return when(*file_times(folder))

    def cell_views(self, bench, cells):
        """{cell: 'extracted' or 'schematic'} from the headers of the bench's cells.spice files."""
        base = self.case(bench, "")
        found = {}
        for case in sorted(os.listdir(base)) if os.path.isdir(base) else []:
            path = os.path.join(base, case, "cells.spice")
            if not os.path.isfile(path):
                continue
            text = open(path).read()
            for cell in cells:
                m = re.search(rf"^\* {cell}(, extracted by \w+)?$", text, re.M)
                if not m:
                    raise DatasheetError(f"{path}: no header line for {cell}")
                view = "extracted" if m.group(1) else "schematic"
                if found.setdefault(cell, view) != view:
                    raise DatasheetError(f"{base}: {cell} is extracted in some runs and not in others")
        if not found:
            raise DatasheetError(f"{base}: no cells.spice")
        return found


# FORMATTING

def fmt(value):
    if value is None:
        return NOT_MEASURED
    if float(value).is_integer() and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{fmt(low)} to {fmt(high)}"
    elif low is not None:
        text = f"≥ {fmt(low)}"
    else:
        text = f"≤ {fmt(high)}"
    notes = []
    if row.get("corners"):
        notes.append(", ".join(row["corners"]))
    if row.get("stretch"):
        notes.append("stretch")
    return f"`{row['name']}` {text}" + (f" ({'; '.join(notes)})" if notes else "")


def misses(row, value):
    if value is None or row.get("stretch"):
        return False
    return ((row.get("min") is not None and value < row["min"])
            or (row.get("max") is not None and value > row["max"]))


def table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


def words_and(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def views_text(views):
    """'kabrel_csa and kabrel_shaper extracted, kabrel_bias and kabrel_disc from their schematics'."""
    extracted = [c for c, v in views.items() if v == "extracted"]
    schematic = [c for c, v in views.items() if v == "schematic"]
    if not extracted:
        return "every cell from its schematic"
    text = words_and(extracted) + " extracted"
    if schematic:
        text += ", " + words_and(schematic)
        text += " from their schematics" if len(schematic) > 1 else " from its schematic"
    return text


def case_name(corner, condition):
    return corner + "".join("_" + w.replace("=", "_") for w in condition.split())


def condition_text(condition):
    return ", ".join(w.replace("=", " = ") for w in condition.split())


# CORNER TABLES PER BENCH

class Sheet:
    """Every input of the datasheet, read from one project root."""

    def __init__(self, root=ROOT):
        self.root = root
        self.config = load_config(root, CONFIG)
        self.corners = [c["name"] for c in self.config["corner"]]
        self.cells = [c["name"] for c in self.config["cell"]]
        self.extracted = Run(root, EXTRACTED, "extracted")
        self.schematic = Run(root, SCHEMATIC, "schematic")

    def rows(self, figure, condition=""):
        found = []
        for row in self.config["spec"]:
            at = row.get("at", {})
            if row.get("figure") != figure or any(isinstance(v, list) for v in at.values()):
                continue
            if " ".join(sorted(f"{k}={v}" for k, v in at.items())) == condition:
                found.append(row)
        return found

    def covering(self, rows, corner):
        return [r for r in rows if not r.get("corners") or corner in r["corners"]]

    def value(self, run, bench, figure, condition, corner, rows):
        """A figure at a corner, from values.csv where a row judges it, else from the bench's log,
        and whether it misses a row that judges it there."""
        covering = self.covering(rows, corner)
        keys = [(r["name"], corner, condition, "") for r in covering]
        found = [run.values[k] for k in keys if k in run.values]
        if found:
            value = found[0]
        else:
            case = case_name(corner, condition)
            value = need(run.figures(bench, case), figure, f"{run.case(bench, case)}/post.log")
        return value, any(misses(r, value) for r in covering)

    def model_value(self, figure, corner):
        """The model bench's figure at a corner, or None where it has not run."""
        if not self.extracted.has("model", corner):
            return None
        return need(self.extracted.figures("model", corner, "command.log"), figure,
                    f"{self.extracted.case('model', corner)}/command.log")

    def model_date(self):
        if not self.extracted.has("model"):
            return f"not run yet (no {self.extracted.rel}/spec/model/)"
        return self.extracted.date("model")

    def runs_line(self, bench, model=False):
        parts = []
        for run in (self.schematic, self.extracted):
            parts.append(f"{run.view} view: {run.named}, {run.rel}, {run.date(bench)}, "
                         f"{views_text(run.cell_views(bench, self.cells))}")
        if model:
            parts.append(f"model view: the model bench's command.log in {self.extracted.rel}/spec/model/, "
                         f"{self.model_date()}")
        return ("Runs: " + "; ".join(parts) + f". Corners: {', '.join(self.corners)}. "
                "Bold: outside a locked or project row's limit.")

    def bench_section(self, bench):
        lines = []
        for figure, condition, words, model in BENCHES[bench]:
            rows = self.rows(f"{bench}.{figure}", condition)
            label = f"{words}, `{figure}`" + (f" at {condition_text(condition)}" if condition else "")
            limits = "; ".join(limit_text(r) for r in rows)
            for run in (self.schematic, self.extracted):
                cells = []
                for corner in self.corners:
                    value, missed = self.value(run, bench, figure, condition, corner, rows)
                    cells.append(f"**{fmt(value)}**" if missed else fmt(value))
                lines.append([label, limits, run.view] + cells)
                label = limits = ""
            if model:
                cells = []
                for corner in self.corners:
                    value = self.model_value(model, corner)
                    cells.append(NOT_RUN if value is None else fmt(value))
                lines.append(["", f"model: `{model}`", "model"] + cells)
        head = ["figure", "rows", "view"] + self.corners
        return self.runs_line(bench, any(m for *_, m in BENCHES[bench])) + "\n\n" + table(head, lines)

    def model_section(self):
        lines = []
        for figure, words in MODEL:
            rows = self.rows(f"model.{figure}")
            cells = []
            for corner in self.corners:
                value = self.model_value(figure, corner)
                missed = value is not None and any(misses(r, value) for r in self.covering(rows, corner))
                text = NOT_RUN if value is None else fmt(value)
                cells.append(f"**{text}**" if missed else text)
            lines.append([f"{words}, `{figure}`", "; ".join(limit_text(r) for r in rows), "model"] + cells)
        head = ["figure", "rows", "view"] + self.corners
        intro = (f"Run: {self.extracted.named}, the model bench's command.log in "
                 f"{self.extracted.rel}/spec/model/CORNER/, {self.model_date()}. "
                 f"Corners: {', '.join(self.corners)}. Bold: outside a row's limit.")
        return intro + "\n\n" + table(head, lines)

    def offset_section(self):
        """The offset row per view at each corner and condition that the run sampled, with the
        samples' own count, sigma and mean beside it (a failed sample leaves signoff no row value)."""
        rows = [r for r in self.config["spec"] if r.get("figure") == "offset.offset_mv"]
        if len(rows) != 1:
            raise DatasheetError(f"{CONFIG}: expected one row on offset.offset_mv, found {len(rows)}")
        row = rows[0]
        runs = (self.schematic, self.extracted)
        sampled = {run.view: self.samples(run) for run in runs}
        places = sorted({place for found in sampled.values() for place in found},
                        key=lambda p: (self.corners.index(p[0]),
                                       [(w.split("=")[0], float(w.split("=")[1])) for w in p[1].split()]))
        lines, failed = [], []
        for place in places:
            for run in runs:
                found = sampled[run.view].get(place)
                if found is None:
                    continue
                values = [v for _, v in found if v is not None]
                failed += [f"{run.view} view {place[0]}, {condition_text(place[1])}, sample {k}"
                           for k, v in found if v is None]
                value = next((v for (name, c, w, _), v in run.values.items()
                              if name == row["name"] and (c, w) == place), None)
                lines.append([f"{place[0]}, {condition_text(place[1])}", run.view,
                              NOT_MEASURED if value is None else f"**{fmt(value)}**" if misses(row, value)
                              else fmt(value),
                              f"{len(values)} of {len(found)}",
                              fmt(statistics.stdev(values)) if len(values) > 1 else NOT_MEASURED,
                              fmt(statistics.mean(values)) if values else NOT_MEASURED])
        head = ["corner, condition", "view", f"signoff's `{row['name']}` (mV), {limit_text(row)}",
                "samples with a value", "their sigma (mV)", "their mean (mV)"]
        named = "; ".join(f"{run.view} view: {run.named}, {run.rel}, {run.date('offset')}, "
                          f"{views_text(run.cell_views('offset', self.cells))}, sampled at "
                          f"{', '.join(sorted({c for c, _ in sampled[run.view]}, key=self.corners.index))}"
                          for run in runs)
        notes = f" Samples that gave no value (see their run.log): {'; '.join(failed)}." if failed else ""
        return (f"Runs: {named}. signoff gives no row value for a run in which any sample failed. The "
                f"sigma (n - 1) and mean of the samples are computed here from each sample's post.log. "
                f"Bold: outside the row's limit.{notes}\n\n" + table(head, lines))

    def samples(self, run):
        """{(corner, condition): [(sample, offset_mv or None)]} from the run's offset folders."""
        base = run.case("offset", "")
        if not os.path.isdir(base):
            raise DatasheetError(f"no {base}: run `{run.command}` first")
        found = {}
        for case in sorted(os.listdir(base)):
            where, _, sample = case.rpartition("_sample_")
            longest = sorted(self.corners, key=len, reverse=True)
            corner = next((c for c in longest if where.startswith(c + "_")), None)
            words = where[len(corner) + 1:].split("_") if corner else []
            if not sample.isdigit() or not words or len(words) % 2:
                raise DatasheetError(f"{base}/{case}: not a sample folder of a corner of {CONFIG}")
            condition = " ".join(sorted(f"{k}={v}" for k, v in zip(words[::2], words[1::2])))
            path = os.path.join(base, case, "post.log")
            value = read_figures(path).get("offset_mv") if os.path.isfile(path) else None
            found.setdefault((corner, condition), []).append((int(sample), value))
        if not found:
            raise DatasheetError(f"{base}: no sample folders")
        return {place: sorted(values) for place, values in found.items()}

    # OTHER RUNS

    def corners_section(self):
        lines = [[c["name"], c["process"], fmt(c["vdd"]), fmt(c["temp"]),
                  f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"] for c in self.config["corner"]]
        return (f"From {CONFIG} (its included lock).\n\n"
                + table(["corner", "MOS", "supply (V)", "temperature (C)", "rhigh, cap_cmim"], lines))

    def crossings_section(self):
        folder = os.path.join(self.root, CROSSINGS[0])
        if not os.path.isdir(folder):
            return (f"No crossings run folder ({CROSSINGS[0]}) was present when this section was made: "
                    "the figures are in doc/crossings.md, section Results, and its misses in section Misses.")
        run = Run(self.root, CROSSINGS, "crossings")
        config = load_config(self.root, CROSSINGS_CONFIG)
        corners = [c["name"] for c in config["corner"]]
        lines = [["MOS", ""] + [c["process"] for c in config["corner"]],
                 ["supply (V)", ""] + [fmt(c["vdd"]) for c in config["corner"]],
                 ["temperature (C)", ""] + [fmt(c["temp"]) for c in config["corner"]],
                 ["rhigh, cap_cmim", ""] + [f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"
                                            for c in config["corner"]]]
        for row in config["spec"]:
            cells = []
            for corner in corners:
                key = (row["name"], corner, "", "")
                if row.get("corners") and corner not in row["corners"]:
                    cells.append("not run")
                elif key not in run.values:
                    raise DatasheetError(f"{run.rel}/spec/values.csv: no {row['name']} at {corner}")
                else:
                    value = run.values[key]
                    cells.append(f"**{fmt(value)}**" if misses(row, value) else fmt(value))
            lines.append([f"`{row['figure']}`", limit_text(row)] + cells)
        for figure in ("least_excursion_mv", "latest_fall_ns"):
            goals = "; ".join(limit_text(r) + " (kabrel.toml, not judged here)"
                              for r in self.rows(f"frames.{figure}"))
            cells = []
            for corner in corners:
                if not run.has("frames", corner):
                    cells.append("not run")
                    continue
                value = need(run.figures("frames", corner), figure, f"{run.case('frames', corner)}/post.log")
                missed = any(misses(r, value) for r in self.rows(f"frames.{figure}"))
                cells.append(f"**{fmt(value)}**" if missed else fmt(value))
            lines.append([f"`frames.{figure}`", goals] + cells)
        intro = (f"Run: {run.named}, {run.rel}, {run.date()}, "
                 f"corners from {CROSSINGS_CONFIG}, {views_text(run.cell_views('pulse', self.cells))}. "
                 "Bold: outside the row's limit.")
        return intro + "\n\n" + table(["figure", "rows", *corners], lines)

    def offset_200_section(self):
        import kabrel_margin as kmg
        import offset_spread
        run = Run(self.root, OFFSET_200, "offset")
        try:
            groups = offset_spread.read_samples(run.folder)
            lines = []
            for where, values in groups.items():
                s = kmg.sigma_interval(values)
                lines.append([where.replace("_", " "), str(s["n"]), f"{s['mean']:.2f}", f"{s['sigma']:.2f}",
                              f"{s['low']:.2f} to {s['high']:.2f}"])
        except kmg.MarginError as error:
            raise DatasheetError(str(error)) from None
        intro = (f"Run: {run.named}, {run.rel}, {run.date()}, "
                 f"{views_text(run.cell_views('offset', self.cells))}; statistics by tools/offset_spread.py.")
        return intro + "\n\n" + table(["condition", "samples", "mean (mV)", "sigma (mV)",
                                       "95% interval of sigma (mV)"], lines)

    def power_section(self):
        run = Run(self.root, BLOCK_CURRENT, "schematic")
        path = os.path.join(run.folder, "currents.log")
        figures = read_figures(path)
        m = re.search(r"^corner: (\S+)$", open(path).read(), re.M)
        if not m or m.group(1) not in self.corners:
            raise DatasheetError(f"{path}: no 'corner:' line naming a corner of {CONFIG}")
        corner = m.group(1)
        vdd = self.config["corner"][self.corners.index(corner)]["vdd"]
        lines = []
        for name in METERS + ["total"]:
            current = need(figures, f"i_{name}_ua", path)
            if name in CLIENTS:
                reference = fmt(need(figures, f"i_ref_{name}_ua", path))
            else:
                reference = "sources them" if name == "kabrel_bias" else "not applicable"
            words = {"kabrel_bias_su": "kabrel_bias, start-up branch (VDD_SU)",
                     "total": "channel (the VDD source)"}.get(name, name)
            lines.append([words, fmt(current), fmt(current * vdd), reference])
        intro = (f"Run: {run.named}, {run.rel}, {run.date()}, at {corner}, every cell from its schematic, "
                 "the channel at rest in range A as the frames bench wires it. The bias block's VDD current "
                 "includes the reference currents that it sources into the other blocks' IB inputs, given "
                 "in the last column.")
        return intro + "\n\n" + table(["block", "VDD current (uA)", "power at the corner's supply (uW)",
                                        "reference current from kabrel_bias (uA)"], lines)

    def area_section(self):
        """Bounding box from the make layout log, and each drawn block's own signoff run."""
        report = os.path.join(self.extracted.folder, "report.json")
        used = json.load(open(report)).get("inputs", {}) if os.path.isfile(report) else {}
        lines, runs = [], []
        for cell in (c["name"] for c in self.config["cell"] if "layout" in c):
            gds = f"{LAYOUT[0]}/{cell}.gds"
            log = os.path.join(self.root, LAYOUT[0], f"{cell}.magic.log")
            if not os.path.isfile(log):
                raise DatasheetError(f"no {log}: run `{LAYOUT[1]}` first")
            m = re.search(rf"^{cell} bbox (\S+) (\S+) (\S+) (\S+)$", open(log).read(), re.M)
            if not m:
                raise DatasheetError(f"{log}: no '{cell} bbox' line")
            x0, y0, x1, y1 = (number(v, log) for v in m.groups())
            path = os.path.join(self.root, gds)
            same = "yes" if os.path.isfile(path) and digest(path) == used.get(gds) else "no"
            line = [cell, f"{x1 - x0:.2f} x {y1 - y0:.2f}", f"{(x1 - x0) * (y1 - y0):.0f}", same]
            runs.append(f"`{LAYOUT[1]}` ({LAYOUT[0]}/{cell}.magic.log, {when(os.path.getmtime(log))})")
            analog = Run(self.root, (f"build/signoff/{cell}", f"signoff run signoff/{cell}.toml", ""), cell) \
                if os.path.isdir(os.path.join(self.root, "build", "signoff", cell)) else None
            if analog is None or not os.path.isfile(os.path.join(analog.folder, "report.json")):
                lines.append(line + [f"no build/signoff/{cell}/report.json"] * 4)
                continue
            own = json.load(open(os.path.join(analog.folder, "report.json")))
            area = own.get("figures", {}).get(f"{cell}.area_um2")
            if area is None:
                raise DatasheetError(f"{analog.rel}/report.json: no {cell}.area_um2")
            checks = [" ".join(item["text"] for item in own.get("checks", {}).get(name, {}).get("items", []))
                      or "not run" for name in ("drc", "lvs")]
            same = "yes" if own.get("inputs", {}).get(gds) == used.get(gds) else "no"
            line += [f"{area:.0f}", *checks, same]
            lines.append(line)
            runs.append(f"{analog.named} ({analog.rel}, {analog.date()}, {own.get('verdict')})")
        intro = "Runs: " + "; ".join(runs) + ". The GDS columns say whether that GDS is, byte for byte, " \
            f"the one that {self.extracted.named} simulated (a GDS carries its write time)."
        head = ["cell", "bounding box (um)", "area (um2)", "make layout GDS is the channel run's",
                "signoff area (um2)", "DRC", "LVS", "analog run GDS is the channel run's"]
        return intro + "\n\n" + table(head, lines)

    def pending_section(self):
        path = os.path.join(self.root, PENDING)
        if not os.path.isfile(path):
            raise DatasheetError(f"no {path}")
        lines = []
        for k, raw in enumerate(open(path), 1):
            text = raw.strip()
            if not text or text.startswith("#"):
                continue
            key, _, reason = text.partition(" ")
            if not reason.strip():
                raise DatasheetError(f"{path}:{k}: {key} has no reason")
            lines.append([f"`{key}`", reason.strip()])
        intro = f"From {PENDING} as it stands ({pending_date(self.root)})."
        return intro + "\n\n" + table(["item", "state"], lines)

    def sections(self):
        out = {"corners": self.corners_section()}
        for bench in ("frames", "pulse", "noise"):
            out[bench] = self.bench_section(bench)
        out["offset"] = self.offset_section()
        for bench in ("loops", "startup"):
            out[bench] = self.bench_section(bench)
        out["model"] = self.model_section()
        out["crossings"] = self.crossings_section()
        out["offset200"] = self.offset_200_section()
        out["power"] = self.power_section()
        out["area"] = self.area_section()
        out["pending"] = self.pending_section()
        return out


def pending_date(root):
    """The date of the last commit that changed the pending list, or of the file if it differs."""
    try:
        changed = subprocess.run(["git", "status", "--porcelain", "--", PENDING], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
        stamp = subprocess.run(["git", "log", "-1", "--format=%ct", "--", PENDING], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        changed, stamp = "no git", ""
    if changed or not stamp:
        return "file of " + when(os.path.getmtime(os.path.join(root, PENDING)))
    return "last changed in the commit of " + when(int(stamp))


def digest(path):
    return hashlib.sha256(open(path, "rb").read()).hexdigest()


# THE DOCUMENT

def begin(name):
    return f"<!-- BEGIN {name}: generated by {SCRIPT} from the runs it names; do not edit -->"


def end(name):
    return f"<!-- END {name} -->"


def rewrite(text, sections):
    """The document with each generated section replaced; every section needs its two markers."""
    for name in re.findall(r"<!-- BEGIN (\S+):", text):
        if name not in sections:
            raise DatasheetError(f"{DOC}: unknown generated section {name!r}")
    for name, body in sections.items():
        head, tail = begin(name), end(name)
        if text.count(head) != 1 or text.count(tail) != 1:
            raise DatasheetError(f"{DOC}: needs exactly one pair of markers '{head}' ... '{tail}'")
        before, rest = text.split(head, 1)
        if tail not in rest:
            raise DatasheetError(f"{DOC}: '{tail}' comes before its BEGIN marker")
        _, after = rest.split(tail, 1)
        text = f"{before}{head}\n{body}\n{tail}{after}"
    return text


def main_tables(root=ROOT):
    sections = Sheet(root).sections()
    path = os.path.join(root, DOC)
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    text = rewrite(open(path).read(), sections)
    with open(path, "w") as handle:
        handle.write(text)
    print(f"datasheet_tables: {len(sections)} sections of {DOC} rewritten")


# BLOCK SUPPLY CURRENT

METERS = ["kabrel_bias", "kabrel_bias_su", "kabrel_csa", "kabrel_shaper", "kabrel_disc"]
CLIENTS = ["kabrel_csa", "kabrel_shaper", "kabrel_disc"]


def metered_channel(path):
    """ip/kabrel_channel.spice with each block's VDD (and the bias block's VDD_SU) fed through its
    own 0 V source, and each block's reference current from the bias through another, so that .op
    gives the supply current of every block."""
    out, inside, meters, references = [], False, {}, {}
    cells = {"xbias": "kabrel_bias", "xcsa": "kabrel_csa", "xsh": "kabrel_shaper", "xdisc": "kabrel_disc"}
    for raw in open(path):
        line = raw.split("$", 1)[0].rstrip()
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = True
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
            out += [f"vm_{meter} {pin} vdd_{meter} 0" for meter, pin in meters.items()]
            out += [f"vm_ref_{name} {node} ref_{name} 0" for name, node in references.items()]
        elif inside and words[:1] and words[0].lower() in cells:
            name = cells[words[0].lower()]
            for k, word in enumerate(words[1:-1], 1):
                if word.upper() in ("VDD", "VDD_SU"):
                    meter = name + ("_su" if word.upper() == "VDD_SU" else "")
                    words[k] = f"vdd_{meter}"
                    meters[meter] = word.upper()
                elif word.lower().startswith("ib_") and name != "kabrel_bias":
                    if name in references:
                        raise DatasheetError(f"{path}: {words[0]} has two reference inputs")
                    references[name] = word
                    words[k] = f"ref_{name}"
            line = " ".join(words)
        out.append(line)
    if sorted(meters) != sorted(METERS) or sorted(references) != sorted(CLIENTS):
        raise DatasheetError(f"{path}: expected the supply pins of {', '.join(METERS)} and the reference "
                             f"inputs of {', '.join(CLIENTS)}, found {', '.join(meters)} and "
                             f"{', '.join(references)}")
    return "\n".join(out) + "\n"


def block_current(corner, folder, root=ROOT):
    import op_table
    from hand_run import run_ngspice
    if corner not in [c["name"] for c in load_config(root, CONFIG)["corner"]]:
        raise DatasheetError(f"{corner} is not a corner of {CONFIG}")
    header = os.path.join(root, "benches", "hand", f"corner_{corner}.inc")
    if not os.path.isfile(header):
        raise DatasheetError(f"no {header}")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "channel_metered.spice"), "w") as handle:
        handle.write(metered_channel(os.path.join(root, "ip", "kabrel_channel.spice")))
    lines = [f"kabrel block supply currents at rest, {corner}", f".include {header}"]
    lines += [f".include {root}/ip/{cell}.spice" for _, cell in op_table.BLOCKS]
    lines += [f".include {folder}/channel_metered.spice"] + op_table.frames_wiring()
    lines += [".control", "op"]
    for name in METERS:
        lines += [f"let i_{name} = 1e6 * i(v.xch.vm_{name})", f"echo \"i_{name}_ua = $&i_{name}\""]
    for name in CLIENTS:
        lines += [f"let i_ref_{name} = 1e6 * i(v.xch.vm_ref_{name})",
                  f"echo \"i_ref_{name}_ua = $&i_ref_{name}\""]
    lines += ["let i_total = -1e6 * i(vdd)", "echo \"i_total_ua = $&i_total\"", ".endc", ".end"]
    returncode, log = run_ngspice(folder, "\n".join(lines) + "\n", deck="op.sp", log="op.log")
    if returncode != 0 or "transient op" in log.lower():
        raise DatasheetError(f"the operating point failed or fell back to a transient one ({folder}/op.log)")
    figures = read_figures(os.path.join(folder, "op.log"))
    names = METERS + [f"ref_{n}" for n in CLIENTS] + ["total"]
    missing = [n for n in names if f"i_{n}_ua" not in figures]
    if missing:
        raise DatasheetError(f"{folder}/op.log: no current for {', '.join(missing)}")
    parts = sum(figures[f"i_{n}_ua"] for n in METERS)
    if abs(parts - figures["i_total_ua"]) > 1e-3 * abs(figures["i_total_ua"]):
        raise DatasheetError(f"the blocks' currents add up to {parts:.3f} uA, the supply gives "
                             f"{figures['i_total_ua']:.3f} uA")
    text = f"corner: {corner}\n" + "".join(
        f"i_{n}_ua = {figures[f'i_{n}_ua']:.6g}\n" for n in names)
    with open(os.path.join(folder, "currents.log"), "w") as handle:
        handle.write(text)
    print(text, end="")


def main(argv):
    if not argv:
        main_tables()
    elif len(argv) == 3 and argv[0] == "--block-current":
        block_current(argv[1], argv[2])
    else:
        sys.exit(__doc__)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
