"""Measurements of the kabrel benches, from the data files that the decks write.

Each bench deck writes its waveforms with ngspice's `wrdata` (with `wr_vecnames`
and `wr_singlescale` set, so the file has one header line of vector names and
one scale column). The functions here turn those columns into the figures that
the benches print as "name = number". Anything missing, garbled or too short
raises MeasureError: a figure is never made up from a partial record.

Polarity: the channel collects electrons, so the shaper output pulses DOWN from
its baseline and the discriminator output rises as the pulse crosses VTH.
"""

import cmath
import math
import os
import sys


class MeasureError(Exception):
    """A record that cannot give the figure asked for."""


# --------------------------------------------------------------------------- input

def read_table(path):
    """Read a wrdata file: returns {name: [floats]} with the scale under 'time'
    or 'frequency' as ngspice names it. Fails on a missing file, a missing or
    repeated header, a short or non-numeric row, or an empty table."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        names = handle.readline().split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names} (a complex vector? use read_complex_table)")
    return _read_rows(path, names)


def _read_rows(path, names):
    """The numeric rows under a one-line header, as {name: [floats]}."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or not names:
        raise MeasureError(f"{path}: empty data file")
    if any(_is_number(name) for name in lines[0]):
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number: {row}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not finite: {row}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    return columns


def read_complex_table(path):
    """Read a wrdata file of complex vectors (an .ac result): ngspice writes each
    vector as two columns of one name, real then imaginary, after the scale.
    Returns {name: [complex]} with the scale (real) under its own name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 3 or (len(header) - 1) % 2:
        raise MeasureError(f"{path}: expected a scale and pairs of real and imaginary columns, got {header}")
    pairs = header[1:]
    for i in range(0, len(pairs), 2):
        if pairs[i] != pairs[i + 1]:
            raise MeasureError(f"{path}: columns {pairs[i]!r} and {pairs[i + 1]!r} are not one complex vector")
    names = [pairs[i] for i in range(0, len(pairs), 2)]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names {names}")
    renamed = [header[0]] + [f"{n}#{part}" for n in names for part in ("re", "im")]
    raw = _read_rows(path, renamed)
    table = {header[0]: raw[header[0]]}
    for n in names:
        table[n] = [complex(a, b) for a, b in zip(raw[f"{n}#re"], raw[f"{n}#im"])]
    return table


def column(table, name):
    """One column by name (ngspice lower-cases vector names)."""
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name!r}; the file has {sorted(table)}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_pattern(path):
    """A hit-pattern case file: 'key: 0 1 1 ...' lines ('#' starts a comment).
    Returns {key: [0/1, ...]}; fails on any other character."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such pattern file")
    pattern = {}
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            key, sep, rest = line.partition(":")
            bits = rest.replace(",", " ").split()
            if not sep or not key.strip() or not bits or any(bit not in ("0", "1") for bit in bits):
                raise MeasureError(f"{path}:{number}: expected 'key: 0 1 ...', got {raw.strip()!r}")
            pattern[key.strip()] = [int(bit) for bit in bits]
    return pattern


# --------------------------------------------------------------------------- waveforms

def _check_time(t):
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    for a, b in zip(t, t[1:]):
        if b < a:
            raise MeasureError("the time scale goes backwards")


def crossings(t, v, level, direction):
    """Times at which v crosses level, by linear interpolation.
    direction 'rise' counts upward crossings, 'fall' downward ones."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    _check_time(t)
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        up = a < 0 <= b
        down = a > 0 >= b
        if (direction == "rise" and up) or (direction == "fall" and down):
            found.append(t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b)))
    return found


def _frame_of(when, tframe):
    """Index of the frame [k*tframe, (k+1)*tframe) that holds the instant when."""
    return int(math.floor(when / tframe + 1e-12))


def _check_frames(t, tframe, first, count):
    """The frame length is positive and the record covers frames first .. first+count-1."""
    if tframe <= 0:
        raise MeasureError("tframe must be positive")
    if t[-1] < (first + count) * tframe * (1 - 1e-9):
        raise MeasureError(f"the record ends at {t[-1]:.4g} s, before frame {first + count - 1} ends")


def edges_per_frame(t, v, level, tframe, first, count):
    """Rising crossings of level in each frame [k*tframe, (k+1)*tframe) for
    k = first .. first+count-1. The record must cover the last frame."""
    _check_frames(t, tframe, first, count)
    counts = [0] * count
    for when in crossings(t, v, level, "rise"):
        k = _frame_of(when, tframe) - first
        if 0 <= k < count:
            counts[k] += 1
    return counts


def wrong_frames(counts, hits):
    """Frames whose edge count is not 1 for a hit frame or 0 for an empty one."""
    if len(counts) != len(hits):
        raise MeasureError(f"{len(counts)} frames counted against a pattern of {len(hits)}")
    return sum(1 for n, hit in zip(counts, hits) if n != (1 if hit else 0))


def frame_excursions(t, v, vref, tframe, first, count):
    """Largest excursion of v below vref in each frame [k*tframe, (k+1)*tframe), k = first ..
    first+count-1 (volts; negative where v stays above vref). With electron collection a hit
    drives the shaper output down, towards VTH = VREF - 90 mV."""
    _check_frames(t, tframe, first, count)
    _check_time(t)
    found = [None] * count
    for x, y in zip(t, v):
        k = _frame_of(x, tframe) - first
        if 0 <= k < count:
            depth = vref - y
            if found[k] is None or depth > found[k]:
                found[k] = depth
    if any(depth is None for depth in found):
        raise MeasureError("a frame has no samples")
    return found


def latest_fall(t, v, level, tframe, first, count):
    """For each rising crossing of level in frames first .. first+count-1, the next falling
    crossing, measured from the start of the rising edge's frame; returns the latest (s), or
    None when no edge rises in those frames. An edge that never falls fails."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    latest = None
    for when in rises:
        k = _frame_of(when, tframe)
        if not first <= k < first + count:
            continue
        after = [f for f in falls if f > when]
        if not after:
            raise MeasureError(f"the edge rising at {when:.4g} s never falls in the record")
        spent = after[0] - k * tframe
        latest = spent if latest is None else max(latest, spent)
    return latest


def mean_over(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal, with the ends interpolated."""
    if stop <= start:
        raise MeasureError("an empty averaging window")
    slack = 1e-9 * max(abs(t[0]), abs(t[-1]), stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window [{start:.4g}, {stop:.4g}] s lies outside the record")
    area = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], start), min(t[i], stop)
        if b <= a:
            continue
        ya, yb = _interp(t, y, i, a), _interp(t, y, i, b)
        area += 0.5 * (ya + yb) * (b - a)
    return area / (stop - start)


def _interp(t, y, i, when):
    span = t[i] - t[i - 1]
    if span == 0:
        return y[i]
    return y[i - 1] + (y[i] - y[i - 1]) * (when - t[i - 1]) / span


def pulse_figures(t, v, t_hit, window=40e-9, baseline_span=2e-9, band=0.05):
    """A negative-going shaper pulse after a hit at t_hit.
    baseline: mean of v over the baseline_span before the hit;
    peak: baseline minus the lowest v after the hit (volts, positive);
    settle: from the peak to the last instant in [peak, peak + window] at which
    |v - baseline| exceeds band * peak; the whole window if v is still outside
    at the window's end. The record must reach the window's end."""
    baseline = mean_over(t, v, t_hit - baseline_span, t_hit)
    after = [i for i in range(len(t)) if t[i] >= t_hit]
    if not after:
        raise MeasureError("no samples after the hit")
    low = min(after, key=lambda i: v[i])
    peak = baseline - v[low]
    rise = max(v[i] for i in after) - baseline
    if peak <= 0 or peak <= rise:
        raise MeasureError("no pulse below the baseline after the hit (a pulse of the wrong sign?)")
    t_peak = t[low]
    end = t_peak + window
    if t[-1] < end:
        raise MeasureError(f"the record ends {1e9 * (end - t[-1]):.3g} ns before peak + window")
    limit = band * peak
    last_out = None
    for i in range(low, len(t)):
        if t[i] > end:
            break
        if abs(v[i] - baseline) > limit:
            last_out = i
    if last_out is None:
        settle = 0.0
    else:
        inside_at_end = abs(_value_at(t, v, end) - baseline) <= limit
        settle = (t[last_out] - t_peak) if inside_at_end else window
        if inside_at_end and last_out + 1 < len(t):
            # interpolate the final re-entry into the band
            a, b = t[last_out], t[last_out + 1]
            va, vb = v[last_out] - baseline, v[last_out + 1] - baseline
            edge = limit if va > 0 else -limit
            if va != vb:
                settle = a + (b - a) * (va - edge) / (va - vb) - t_peak
    return {"baseline": baseline, "peak": peak, "t_peak": t_peak, "settle": settle}


def _value_at(t, v, when):
    for i in range(1, len(t)):
        if t[i] >= when:
            return _interp(t, v, i, when)
    return v[-1]


def step_height(t, v, t_hit, span=10e-9, baseline_span=2e-9):
    """Largest rise of v above its pre-hit baseline within span after t_hit."""
    baseline = mean_over(t, v, t_hit - baseline_span, t_hit)
    after = [v[i] for i in range(len(t)) if t_hit <= t[i] <= t_hit + span]
    if not after:
        raise MeasureError("no samples in the step window")
    return max(after) - baseline


def trip_point(t, vth, dout, level):
    """VTH at the first rising crossing of dout through level (the sweep of VTH
    must be slow). Fails when dout never rises or starts high."""
    if dout[0] >= level:
        raise MeasureError("the output is already high at the start of the sweep")
    times = crossings(t, dout, level, "rise")
    if not times:
        raise MeasureError("the output never rises during the sweep")
    return _value_at(t, vth, times[0])


# --------------------------------------------------------------------------- loops

def double_injection(vx, vy, ix, iy):
    """Loop gain T by Middlebrook's double injection (the same two runs as
    Tian's probe). Run 1, voltage injected in series at the break: vx is the
    driver side, vy the load side. Run 2, current injected at the break: ix
    flows from the driver into the break, iy from the break into the load.
    Tv = -vx/vy, Ti = -ix/iy, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    if not (len(vx) == len(vy) == len(ix) == len(iy)) or not vx:
        raise MeasureError("the two injection runs differ in length or are empty")
    out = []
    for a, b, c, d in zip(vx, vy, ix, iy):
        if b == 0:
            raise MeasureError("no voltage on the load side of the break: the probe is not in the loop")
        tv = -a / b
        if d == 0:
            # the load draws no current: the voltage run alone is the loop gain
            out.append(tv)
            continue
        ti = -c / d
        denominator = tv + ti + 2
        if denominator == 0:
            raise MeasureError("the loop gain is undefined at one frequency")
        out.append((tv * ti - 1) / denominator)
    return out


def loop_margins(f, gain):
    """Low-frequency magnitude, unity-gain frequency and phase margin of a
    loop gain T (positive real at low frequency for negative feedback).
    Fails if |T| never falls through 1 or starts below 1."""
    if len(f) != len(gain) or len(f) < 2:
        raise MeasureError("frequency and gain lists differ or are too short")
    mags = [abs(g) for g in gain]
    if mags[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    phase = [math.degrees(cmath.phase(gain[0]))]
    for g in gain[1:]:
        step = math.degrees(cmath.phase(g)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for i in range(1, len(f)):
        if mags[i - 1] >= 1 > mags[i]:
            la, lb = math.log10(mags[i - 1]), math.log10(mags[i])
            x = la / (la - lb)
            ugf = 10 ** (math.log10(f[i - 1]) + x * (math.log10(f[i]) - math.log10(f[i - 1])))
            pm = 180 + phase[i - 1] + x * (phase[i] - phase[i - 1])
            return {"a0": mags[0], "ugf": ugf, "pm": pm}
    raise MeasureError("the loop gain never falls below 1 in the swept band")


# --------------------------------------------------------------------------- output

def emit(name, value, digits=6):
    """One figure as signoff reads it."""
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.{digits}g}")


def run_main(body):
    """Run a post script body; any MeasureError ends it with exit status 1."""
    try:
        body()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"measure failed: {error}")
        sys.exit(1)


def data_dir():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it as the argument")
    return folder
