#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kabrel_margin as kmg  # noqa: E402
import kabrel_measure as km  # noqa: E402
import offset_spread  # noqa: E402
import post_noise  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
          "ff_cold": "tab:green", "ff_hot": "tab:red"}
PLOTS = ("pulse_corners", "noise_spectrum", "offset_histogram", "model_pulse",
         "error_vs_threshold", "error_vs_charge")
MODEL_PULSE_HEADER = ["time_ns", "transistor_mv", "model_mv"]
SWEEP_TAIL = ["frames", "errors_toward", "errors_away", "upper95_toward_ppm", "upper95_away_ppm"]
LIMITS = os.path.join(ROOT, "signoff", "kabrel.limits.toml")
ERROR_ROW = "error_rate"
EXTRACTED_MARK = re.compile(r"^\* (\S+), extracted by ", re.M)


class PlotError(Exception):
    """An input that cannot give its plot."""


# INPUT FILES

def _checked(path, reader, *args):
    """reader(path, ...), with any measurement error named by its file."""
    try:
        return reader(path, *args)
    except (km.MeasureError, kmg.MarginError) as error:
        text = str(error)
        raise PlotError(text if path in text else f"{path}: {text}") from None


def _mtime(path):
    return os.path.getmtime(path) if os.path.exists(path) else 0.0


def run_date(paths):
    """UTC date of the newest input, for the title."""
    newest = max(_mtime(path) for path in paths)
    return datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d")


def extracted_cells(run_folder):
    """Cells that the run simulated from their extracted netlists (its cells.spice says so)."""
    path = os.path.join(run_folder, "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (is {run_folder} a signoff run folder?)")
    with open(path) as handle:
        return sorted(set(EXTRACTED_MARK.findall(handle.read())))


def check_view(run_folder, view):
    """The run folder holds the view that the plot names; returns its extracted cells."""
    cells = extracted_cells(run_folder)
    if view == "extracted" and not cells:
        raise PlotError(f"{run_folder}: no extracted cell in cells.spice, yet plotted as the extracted view")
    if view == "schematic" and cells:
        raise PlotError(f"{run_folder}: cells.spice has extracted {', '.join(cells)}, "
                        "yet plotted as the schematic view")
    return cells


def _read_pulse(path):
    table = km.read_table(path)
    t = km.column(table, "time")
    t_hit = km.column(table, "v(thmark)")[0] * 1e-9
    traces = {}
    for side in ("a", "b"):
        v = km.column(table, f"v(x{side}.sh_out)")
        baseline = km.pulse_figures(t, v, t_hit)["baseline"]
        traces[side] = ([1e9 * (x - t_hit) for x in t], [1e3 * (y - baseline) for y in v])
    return traces


def pulse_traces(path):
    """Range A and B of one pulse-bench run: {'a': (ns from the hit, mV), 'b': ...}, sh_out less
    its pre-hit baseline taken as the bench's post script takes it (kabrel_measure.pulse_figures)."""
    return _checked(path, _read_pulse)


def _read_noise(path):
    table = km.read_table(path)
    f = km.column(table, "frequency")
    density = km.column(table, "onoise_spectrum")
    if any(x <= 0 for x in f + density):
        raise PlotError(f"{path}: a frequency or a noise density is not positive")
    return f, density, post_noise.rms_from_spectrum(f, density)


def noise_spectrum(path):
    """Frequency (Hz), output noise density (V/sqrt(Hz)) and its integral (V rms)."""
    return _checked(path, _read_noise)


def _condition_label(where):
    found = re.fullmatch(r"(\w+?)_temp_(-?[0-9.]+)_vdd_([0-9.]+)", where)
    if not found:
        return where.replace("_", " ")
    return f"{found.group(1)}, {found.group(2)} C, {found.group(3)} V"


def _temperature(where):
    found = re.search(r"_temp_(-?[0-9.]+)", where)
    return float(found.group(1)) if found else 0.0


def offset_samples(folder):
    """[(condition label, samples in mV, sigma_interval's figures)] in rising temperature,
    read by tools/offset_spread.py's reader."""
    groups = _checked(folder, offset_spread.read_samples)
    out = []
    for where in sorted(groups, key=lambda name: (_temperature(name), name)):
        stats = _checked(folder, lambda _, values: kmg.sigma_interval(values), groups[where])
        out.append((_condition_label(where), groups[where], stats))
    return out


def _csv_rows(path, header):
    """The data rows under an exact header, as (line number, stripped fields)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        for row in reader:
            if any(field.strip() for field in row):
                rows.append((reader.line_num, [field.strip() for field in row]))
    if not rows:
        raise PlotError(f"{path}: empty file")
    if rows[0][1] != header:
        raise PlotError(f"{path}: header {','.join(rows[0][1])}, expected {','.join(header)}")
    if len(rows) < 2:
        raise PlotError(f"{path}: no data rows")
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
    return rows[1:]


def _number(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise PlotError(f"{path}:{number}: {name} is not finite: {text!r}")
    return value


def _count(path, number, name, text):
    value = _number(path, number, name, text)
    if value < 0 or value != int(value):
        raise PlotError(f"{path}:{number}: {name} is not a whole count: {text!r}")
    return int(value)


def model_pulse(path):
    """One corner's model_pulse.csv: (ns, transistor mV, model mV), time rising."""
    time, transistor, model = [], [], []
    for number, fields in _csv_rows(path, MODEL_PULSE_HEADER):
        values = [_number(path, number, name, text) for name, text in zip(MODEL_PULSE_HEADER, fields)]
        if time and values[0] <= time[-1]:
            raise PlotError(f"{path}:{number}: time_ns does not rise")
        time.append(values[0])
        transistor.append(values[1])
        model.append(values[2])
    if not any(transistor) or not any(model):
        raise PlotError(f"{path}: a trace is zero throughout")
    return time, transistor, model


def sweep(path, x_name):
    """A model sweep file: {corner: [point, ...]} in CORNERS order, each corner's points in rising
    x. A point is a dict of x, frames, the two error counts and the two 95% upper bounds (ppm)."""
    header = ["corner", x_name] + SWEEP_TAIL
    curves = {}
    for number, fields in _csv_rows(path, header):
        corner = fields[0]
        if corner not in CORNERS:
            raise PlotError(f"{path}:{number}: unknown corner {corner!r}")
        point = {"x": _number(path, number, x_name, fields[1])}
        point["frames"] = _count(path, number, "frames", fields[2])
        if point["frames"] == 0:
            raise PlotError(f"{path}:{number}: no frames")
        for side, count, bound in (("toward", fields[3], fields[5]), ("away", fields[4], fields[6])):
            errors = _count(path, number, f"errors_{side}", count)
            upper = _number(path, number, f"upper95_{side}_ppm", bound)
            if errors > point["frames"]:
                raise PlotError(f"{path}:{number}: more errors {side} than frames")
            if upper <= 1e6 * errors / point["frames"]:
                raise PlotError(f"{path}:{number}: upper95_{side}_ppm {upper:g} is not above the "
                                f"observed rate {1e6 * errors / point['frames']:g} ppm")
            point[f"errors_{side}"] = errors
            point[f"upper_{side}"] = upper
        if any(other["x"] == point["x"] for other in curves.get(corner, [])):
            raise PlotError(f"{path}:{number}: {corner} at {x_name} {fields[1]} is given twice")
        curves.setdefault(corner, []).append(point)
    return {corner: sorted(curves[corner], key=lambda p: p["x"]) for corner in CORNERS if corner in curves}


def error_row(path, name=ERROR_ROW):
    """The error-rate row's bound (ppm per frame) from the locked limits."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or found[0].get("unit") != "ppm" or not isinstance(found[0].get("max"), (int, float)):
        raise PlotError(f"{path}: no single [[spec]] row {name!r} with a max in ppm")
    return float(found[0]["max"])


# WHAT EACH PLOT READS

def pulse_inputs(build):
    base = {view: os.path.join(build, "views", view, "spec", "pulse") for view in ("extracted", "schematic")}
    data, paths, cells = {}, [], []
    for view, folder in base.items():
        for corner in CORNERS:
            run = os.path.join(folder, corner)
            path = os.path.join(run, "pulse.dat")
            data[view, corner] = pulse_traces(path)
            found = check_view(run, view)
            if view == "extracted":
                cells = sorted(set(cells) | set(found))
            paths.append(path)
    return {"traces": data, "extracted_cells": cells, "run": os.path.join(build, "views"),
            "date": run_date(paths)}


def noise_inputs(build):
    folder = os.path.join(build, "views", "extracted", "spec", "noise")
    data, paths, cells = {}, [], []
    for corner in CORNERS:
        path = os.path.join(folder, corner, "noise_spec.dat")
        data[corner] = noise_spectrum(path)
        cells = sorted(set(cells) | set(check_view(os.path.join(folder, corner), "extracted")))
        paths.append(path)
    return {"spectra": data, "extracted_cells": cells, "run": folder, "date": run_date(paths)}


def offset_inputs(build):
    folder = os.path.join(build, "offset200")
    groups = offset_samples(folder)
    base = os.path.join(folder, "spec", "offset")
    runs = [os.path.join(base, name) for name in sorted(os.listdir(base)) if "_sample_" in name]
    views = {tuple(extracted_cells(run)) for run in runs}
    if len(views) != 1:
        raise PlotError(f"{base}: the samples were run on different views {sorted(views)}")
    cells = list(views.pop())
    return {"groups": groups, "extracted_cells": cells, "run": folder,
            "date": run_date([os.path.join(run, "post.log") for run in runs])}


def model_pulse_inputs(build):
    folder = os.path.join(build, "signoff", "kabrel", "spec", "model")
    data = {corner: model_pulse(os.path.join(folder, corner, "model_pulse.csv")) for corner in CORNERS}
    paths = [os.path.join(folder, corner, "model_pulse.csv") for corner in CORNERS]
    return {"pulses": data, "run": folder, "date": run_date(paths)}


def sweep_inputs(build, x_name):
    path = os.path.join(build, "model_sweep", "threshold.csv" if x_name == "threshold_mv" else "charge.csv")
    return {"curves": sweep(path, x_name), "row_ppm": error_row(LIMITS), "run": path, "date": run_date([path])}


READERS = {
    "pulse_corners": pulse_inputs,
    "noise_spectrum": noise_inputs,
    "offset_histogram": offset_inputs,
    "model_pulse": model_pulse_inputs,
    "error_vs_threshold": lambda build: sweep_inputs(build, "threshold_mv"),
    "error_vs_charge": lambda build: sweep_inputs(build, "charge_ac"),
}


# DRAWING

def _figure(plt, columns=1, widths=None):
    return plt.subplots(1, columns, figsize=(8, 5), dpi=100, width_ratios=widths)


def _shown(path):
    """A path relative to the project when it lies inside it."""
    inside = os.path.abspath(path).startswith(ROOT + os.sep)
    return os.path.relpath(path, ROOT) if inside else path


def _title(fig, view, data):
    fig.suptitle(f"{view}\nrun {_shown(data['run'])}, {data['date']}", fontsize=10)


def _save(plt, fig, path):
    from PIL import Image
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    # A palette of 64 colours keeps the anti-aliased lines at a third of the full-colour size.
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def _extracted_note(cells):
    return f"extracted: {', '.join(cells)}; the other blocks schematic"


def draw_pulse_corners(plt, data, path):
    fig, axes = _figure(plt, 2)
    for ax, side in zip(axes, ("a", "b")):
        for corner in CORNERS:
            for view, style in (("extracted", "-"), ("schematic", "--")):
                t, v = data["traces"][view, corner][side]
                ax.plot(t, v, style, color=COLORS[corner], linewidth=1,
                        label=corner if view == "extracted" else None)
        ax.set_xlim(-5, 45)
        ax.set_title(f"range {side.upper()}", fontsize=10)
        ax.set_xlabel("time from the hit (ns)")
        ax.set_ylabel("sh_out less its baseline (mV)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8, loc="lower right")
    axes[1].plot([], [], "-", color="gray", label="extracted")
    axes[1].plot([], [], "--", color="gray", label="schematic")
    axes[1].legend(fontsize=8, loc="lower right")
    _title(fig, "Shaper pulse, 1000 e-, extracted (solid) and schematic (dashed), five corners\n"
           + _extracted_note(data["extracted_cells"]), data)
    _save(plt, fig, path)


def _hertz(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:g} Hz"


def draw_noise_spectrum(plt, data, path):
    fig, ax = _figure(plt)
    for corner in CORNERS:
        f, density, rms = data["spectra"][corner]
        ax.loglog(f, density, color=COLORS[corner], linewidth=1,
                  label=f"{corner}: {1e3 * rms:.1f} mV rms")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise density at sh_out (V/sqrt(Hz))")
    f = data["spectra"][CORNERS[0]][0]
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, title=f"integrated from {_hertz(f[0])} to {_hertz(f[-1])}", title_fontsize=8)
    _title(fig, "Output noise density at sh_out, range A, 50 fF detector, extracted view\n"
           + _extracted_note(data["extracted_cells"]), data)
    _save(plt, fig, path)


def draw_offset_histogram(plt, data, path):
    fig, ax = _figure(plt)
    low = min(min(values) for _, values, _ in data["groups"])
    high = max(max(values) for _, values, _ in data["groups"])
    bins = [low + (high - low) * k / 30 for k in range(31)]
    colors = ("tab:blue", "tab:red", "tab:green", "tab:purple")
    for (label, values, stats), color in zip(data["groups"], colors):
        ax.hist(values, bins=bins, histtype="step", linewidth=1.5, color=color,
                label=f"{label}: mean {stats['mean']:.2f} mV, sigma {stats['sigma']:.2f} mV "
                      f"({stats['n']} samples)")
        ax.axvline(stats["mean"], color=color, linewidth=1, linestyle=":")
    ax.set_xlabel("channel offset, VREF less VTH at DOUT's rise (mV)")
    ax.set_ylabel("samples per bin")
    ax.set_ylim(0, 1.3 * ax.get_ylim()[1])
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    view = _extracted_note(data["extracted_cells"]) if data["extracted_cells"] else "schematic view"
    _title(fig, f"Channel offset over fixed-seed mismatch\n{view}", data)
    _save(plt, fig, path)


def draw_model_pulse(plt, data, path):
    fig, (ax, diff) = _figure(plt, 2, widths=(2, 1))
    for corner in CORNERS:
        t, transistor, model = data["pulses"][corner]
        ax.plot(t, transistor, "-", color=COLORS[corner], linewidth=1, label=corner)
        ax.plot(t, model, "--", color=COLORS[corner], linewidth=1)
        diff.plot(t, [m - x for m, x in zip(model, transistor)], color=COLORS[corner], linewidth=1)
    ax.plot([], [], "-", color="gray", label="transistors")
    ax.plot([], [], "--", color="gray", label="model")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("sh_out less its baseline (mV)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    diff.set_title("model less transistors", fontsize=10)
    diff.set_xlabel("time (ns)")
    diff.set_ylabel("difference (mV)")
    diff.grid(True, alpha=0.3)
    _title(fig, "Range-A pulse, 1000 e-: real-number model (dashed) over transistors (solid)", data)
    _save(plt, fig, path)


def draw_sweep(plt, data, path, x_label, view):
    from matplotlib.lines import Line2D
    fig, ax = _figure(plt)
    for corner, points in data["curves"].items():
        x = [p["x"] for p in points]
        for side, style, marker in (("toward", "-", "o"), ("away", "--", "s")):
            upper = [p[f"upper_{side}"] for p in points]
            ax.semilogy(x, upper, style, color=COLORS[corner], linewidth=1)
            for p in points:
                ax.semilogy(p["x"], p[f"upper_{side}"], marker, color=COLORS[corner], markersize=5,
                            markerfacecolor="none" if p[f"errors_{side}"] == 0 else COLORS[corner])
    ax.axhline(data["row_ppm"], color="gray", linewidth=1.5, linestyle=":")
    handles = [Line2D([], [], color=COLORS[c], label=c) for c in data["curves"]]
    handles += [Line2D([], [], color="gray", linestyle="-", marker="o", label="offset toward the threshold"),
                Line2D([], [], color="gray", linestyle="--", marker="s", label="offset away from the threshold"),
                Line2D([], [], color="gray", linestyle="none", marker="o", markerfacecolor="none",
                       label="no error counted: bound only"),
                Line2D([], [], color="gray", linestyle=":", label=f"{ERROR_ROW} row: at most {data['row_ppm']:g} ppm")]
    ax.legend(handles=handles, fontsize=8)
    ax.set_xlabel(x_label)
    ax.set_ylabel("error rate, 95% upper bound (ppm per frame)")
    ax.grid(True, which="both", alpha=0.3)
    _title(fig, view, data)
    _save(plt, fig, path)


def draw(name, data, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = os.path.join(doc, f"{name}.png")
    if name == "pulse_corners":
        draw_pulse_corners(plt, data, path)
    elif name == "noise_spectrum":
        draw_noise_spectrum(plt, data, path)
    elif name == "offset_histogram":
        draw_offset_histogram(plt, data, path)
    elif name == "model_pulse":
        draw_model_pulse(plt, data, path)
    elif name == "error_vs_threshold":
        draw_sweep(plt, data, path, "threshold beyond the baseline (mV)",
                   "Error rate against threshold, real-number model, both offset directions")
    else:
        draw_sweep(plt, data, path, "hit charge (aC)",
                   "Error rate against hit charge, real-number model, both offset directions")
    return path


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description="The datasheet's plots (doc/*.png) from the runs in build/.")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="NAME",
                        help="draw only these: " + ", ".join(PLOTS))
    parser.add_argument("--build", default=os.path.join(ROOT, "build"), help="the runs' folder (build)")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"), help="where the PNGs go (doc)")
    args = parser.parse_args(argv)
    names = args.only or list(PLOTS)

    # Every input is read before any PNG is written, so a failed run leaves doc/ as it was.
    inputs, failed = {}, []
    for name in names:
        try:
            inputs[name] = READERS[name](args.build)
        except PlotError as error:
            failed.append(f"{name}: {error}")
    if failed:
        for line in failed:
            print(f"datasheet_plots: {line}", file=sys.stderr)
        print(f"datasheet_plots: {len(failed)} of {len(names)} plots have no valid input; nothing drawn",
              file=sys.stderr)
        return 1

    for name in names:
        path = draw(name, inputs[name], args.doc)
        print(f"{_shown(path)}: {os.path.getsize(path) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
