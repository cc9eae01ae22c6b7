#!/usr/bin/env python3
"""The model bench: fits the channel model to block runs at one corner, then runs the model.

signoff runs it as the command of bench "model", once per corner, from the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, temperature, vdd) and SIGNOFF_NETLIST (the leaf cells,
extracted where drawn). In SIGNOFF_DIR it simulates, each in its own deck:
  pulse    the whole channel, one 1000 e- hit in range A and in range B (benches/pulse.sp): the CSA's
           output for its fit, and the transistors' shaper peak that the model is judged against
  rf_iv    CSA output shift against a DC input current (R_F's I-V)
  pileup   the CSA over 200 frames of its own 30%-occupancy pattern (R_F's gate coupling and return)
  shaper   the shaper from a CSA-like ramp, and to both output limits
  disc     the discriminator's trips (hysteresis) and its delay at four overdrives
  bias     the bias block's three output currents, each into a copy of its block's input diode
  noise    the output noise spectrum at sh_out (benches/noise.sp)
  frames   the frames bench's pattern in transistors (benches/frames.sp), for the hit excursions
  offset   the channel offset at rest (benches/offset.sp) over SAMPLES mismatch seeds, the
           header's sections renamed to the kit's *_mismatch ones
It writes model_params.txt and runs the model (build/model/kabrel_model, made by `make model`):
one hit per range, the frames pattern, and FRAMES seeded frames at 30% occupancy with the offset
3 sigma toward and away from VTH. It prints the figures as "name = number" and exits non-zero when
any run or measurement fails."""

import concurrent.futures
import math
import multiprocessing
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kabrel_measure as km  # noqa: E402
import model_fit as fit  # noqa: E402
import post_frames  # noqa: E402
import post_noise  # noqa: E402
import post_offset  # noqa: E402
import post_pulse  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "kabrel_model")
PATTERN = os.path.join(ROOT, "tests", "cases", "frames_pattern.txt")

# BENCH SETTINGS
STEP = 25e-12            # model step
FRAME = 10e-9            # frame length
HIT_START = 1e-9         # hit start in its frame
HIT_EDGE = 100e-12       # detector current edges
HIT_LENGTH = 1.8e-9      # detector current length (area / height)
CHARGE = 160e-18         # 1000 electrons
VREF = 0.70
THRESHOLD = 0.09
SAMPLES = 20             # offset mismatch samples
FRAMES = 1000000         # counted frames of the error run
LEADIN = 1000            # frames before counting (10 us, well over 3 tau_F)
OCCUPANCY = 0.3
SIGMAS = 3
SEED = 1
FIT_PATTERN = os.path.join(ROOT, "tests", "cases", "model_pattern.txt")
WORKERS = 4              # ngspice runs side by side within one corner
SPICEINIT = os.path.join(ROOT, "benches", "hand", "spiceinit")


class BenchError(Exception):
    """A run that failed or a result that cannot be used."""


# --------------------------------------------------------------------------- decks

def mismatch_header(text, seed):
    """The corner header with the kit's *_mismatch sections and its own seed."""
    out = []
    renamed = 0
    for line in text.splitlines():
        match = re.match(r"(?i)^\.lib\s+(\S+)\s+((mos|res|cap|hbt)_\w+)\s*$", line)
        if match and not match.group(2).endswith("_mismatch"):
            line = f".lib {match.group(1)} {match.group(2)}_mismatch"
            renamed += 1
        if re.match(r"(?i)^\.options?\s", line):
            line = re.sub(r"(?i)\bseed=\d+", "", line)
            line = line.rstrip() + f" seed={seed}"
        out.append(line)
    if renamed < 3:
        raise BenchError(f"mismatch header: only {renamed} of the MOS, resistor and capacitor sections renamed")
    if not any(re.match(r"(?i)^\.options?\s.*seed=", line) for line in out):
        out.append(f".options seed={seed}")
    return "\n".join(out) + "\n"


def deck(bench_path, header_path, netlist_path, params=None):
    """A bench deck with the corner header and the leaf cells after its title line, $ROOT set,
    and .param lines overridden by params."""
    with open(bench_path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", ROOT)
        for name, value in (params or {}).items():
            line = re.sub(rf"(?i)^(\.param\s.*\b{name}=)\S+", rf"\g<1>{value}", line)
        body.append(line)
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}"] + body) + "\n"


def ngspice(folder, name, text):
    """Run one deck in its own sub-folder (one thread); returns the sub-folder."""
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(text)
    with open(SPICEINIT) as src, open(os.path.join(where, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(where, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|no such vector", log):
        raise BenchError(f"ngspice failed in {where} (see run.log)")
    if re.search(r"(?i)transient op", log):
        raise BenchError(f"{where}: the operating point failed and became a transient one")
    return where


# --------------------------------------------------------------------------- block figures

def first_column(table):
    names = list(table)
    return table[names[0]]


def rf_table(folder):
    """R_F's I-V as the model reads it: current on an even grid of output shift, from the DC
    sweep; the grid ends where the CSA output stops rising (its limit)."""
    rows = []
    rest = None
    for part in ("rf_iv_reverse.dat", "rf_iv_low.dat", "rf_iv_high.dat"):
        table = km.read_table(os.path.join(folder, part))
        current = first_column(table)
        out = km.column(table, "v(xch.csa_out)")
        rows += list(zip(current, out))
    rows.sort()
    for i, v in rows:
        if abs(i) < 1e-15:
            rest = v
    if rest is None:
        raise BenchError("rf_iv: no point at zero current")
    # keep the rising part: the output shift must grow with the current, up to the CSA's limit
    kept = []
    for i, v in rows:
        dv = v - rest
        if kept and i <= kept[-1][0] + 1e-14:
            continue
        if not kept or dv > kept[-1][1] + 1e-6:
            kept.append((i, dv))
        elif i > 0:
            break
    if len(kept) < 10:
        raise BenchError("rf_iv: the CSA output does not rise with the input current")
    # the grid reaches 50 mV below rest: the reverse current there holds an overshoot of the
    # discharge, as R_F does
    kept = [(i, dv) for i, dv in kept if dv >= -0.05]
    if kept[0][1] > -0.005:
        raise BenchError("rf_iv: no reverse point below the CSA's rest level")
    points = 512
    dv_min, dv_max = kept[0][1], kept[-1][1]
    dv_step = (dv_max - dv_min) / (points - 1)
    grid = []
    j = 1
    for k in range(points):
        dv = dv_min + k * dv_step
        while j < len(kept) - 1 and kept[j][1] < dv:
            j += 1
        (i0, v0), (i1, v1) = kept[j - 1], kept[j]
        grid.append(i0 + (i1 - i0) * (dv - v0) / (v1 - v0))
    return {"rest": rest, "dv_min": dv_min, "dv_step": dv_step, "current": grid,
            "dv_at_4n8": next(dv for i, dv in kept if i >= 4.8e-9)}


def csa_fits(pulse_table, table, gate_model):
    """Charge gain and closed loop of each range, from the whole channel's csa_out after one hit."""
    t = km.column(pulse_table, "time")
    t_hit = km.column(pulse_table, "v(thmark)")[0] * 1e-9
    count = int(12e-9 / STEP)
    current = fit.hit_current(CHARGE, STEP, count, HIT_EDGE, HIT_LENGTH)
    out = {}
    for side in ("a", "b"):
        csa = km.column(pulse_table, f"v(x{side}.csa_out)")
        rest = km.mean_over(t, csa, t_hit - 2e-9, t_hit)
        measured = [v - rest for v in fit.resample(t, csa, t_hit, STEP, count)]
        found, error = fit.fit_csa(current, measured, STEP, table, gate_model, max(measured) / CHARGE)
        found["error"] = error
        out[side] = found
    return out


def gate_fit(folder, csa, table):
    """R_F's gate coupling and return from the CSA over its own 30%-occupancy pattern (fitted on
    a 100 ps grid: the gate is slow), from a few starting knees."""
    data = km.read_table(os.path.join(folder, "csa_pileup.dat"))
    t = km.column(data, "time")
    out = km.column(data, "v(xch.csa_out)")
    step = 4 * STEP
    count = int(1.99e-6 / step)
    rest = out[0]
    measured = [v - rest for v in fit.resample(t, out, 0.0, step, count)]
    hit = fit.hit_current(CHARGE, step, int(FRAME / step), HIT_EDGE, HIT_LENGTH)
    current = [0.0] * count
    for frame, bit in enumerate(km.read_pattern(FIT_PATTERN)["fit"]):
        if bit:
            begin = int(round((frame * FRAME + HIT_START) / step))
            for j, i in enumerate(hit):
                if begin + j < count:
                    current[begin + j] += i
    # the three starts side by side, each in a process of its own (a fit is pure Python)
    starts = [(0.05, 1e-6, knee) for knee in (0.03, 0.1, 0.5)]
    with concurrent.futures.ProcessPoolExecutor(len(starts), mp_context=multiprocessing.get_context("spawn")) as fits:
        found = list(fits.map(fit.fit_gate, *zip(*[(current, measured, step, csa, table, start) for start in starts])))
    return min(found, key=lambda item: item[1])


def shaper_fit(folder):
    """Gain, poles, baseline and output limits of the shaper from its ramp run."""
    table = km.read_table(os.path.join(folder, "shaper_step.dat"))
    t = km.column(table, "time")
    v_in = km.column(table, "v(csa_out)")
    sh = km.column(table, "v(sh_out)")
    vref = km.mean_over(t, km.column(table, "v(vref)"), 0.5e-9, 1.9e-9)
    start, count = 1e-9, int(39e-9 / STEP)
    in0 = km.mean_over(t, v_in, 0.5e-9, 1.9e-9)
    rest = km.mean_over(t, sh, 0.5e-9, 1.9e-9)
    x = [v - in0 for v in fit.resample(t, v_in, start, STEP, count)]
    y = [v - rest for v in fit.resample(t, sh, start, STEP, count)]
    gain, tau_hp, f0, q, error = fit.fit_shaper(x, y, STEP)
    low = min(v for when, v in zip(t, sh) if 43e-9 <= when <= 82e-9)
    high = max(v for when, v in zip(t, sh) if 82e-9 <= when <= 100e-9)
    return {"gain": gain, "tau_hp": tau_hp, "f0": f0, "q": q, "error": error,
            "base": rest - vref, "min": low, "max": high}


def disc_figures(folder_trip, header, netlist, folder):
    """Trips and hysteresis from the DC sweeps, then delays from the step run."""
    trips = {}
    for part, direction in (("disc_down.dat", "rise"), ("disc_up.dat", "fall")):
        table = km.read_table(os.path.join(folder_trip, part))
        sh = first_column(table)
        dout = km.column(table, "v(dout)")
        vth = km.column(table, "v(vth)")[0]
        level = 0.5 * (max(dout) + min(dout))
        order = list(range(len(sh)))
        if sh[0] > sh[-1]:
            order.reverse()
        xs = [sh[i] for i in order]
        ys = [dout[i] for i in order]
        # DOUT rises as sh goes down: in rising sh order it falls at the firing trip
        # DOUT is high below the trip, so in rising sh order it falls at either trip
        found = km.crossings(xs, ys, level, "fall")
        if len(found) != 1:
            raise BenchError(f"disc: {len(found)} trips in {part}, expected one")
        trips[direction] = found[0]
    hysteresis = trips["fall"] - trips["rise"]
    if hysteresis <= 0:
        raise BenchError(f"disc: no hysteresis (trips {trips})")
    where = ngspice(folder, "disc_step", deck(os.path.join(ROOT, "benches", "model", "disc_step.sp"),
                                              header, netlist, {"trip": f"{trips['rise']:.6f}"}))
    table = km.read_table(os.path.join(where, "disc_step.dat"))
    t = km.column(table, "time")
    dout = km.column(table, "v(dout)")
    vdd_half = 0.5 * (max(dout) + min(dout))
    rises = km.crossings(t, dout, vdd_half, "rise")
    falls = km.crossings(t, dout, vdd_half, "fall")
    overdrives = [0.01, 0.02, 0.05, 0.1]
    rise_delays, fall_delays = [], []
    for k in range(4):
        step_in = 5e-9 + 20e-9 * k + 25e-12
        step_out = 15e-9 + 20e-9 * k + 25e-12
        r = [x for x in rises if step_in < x < step_out]
        f = [x for x in falls if step_out < x < step_out + 10e-9]
        if len(r) != 1 or len(f) != 1:
            raise BenchError(f"disc_step: overdrive {overdrives[k]}: {len(r)} rises and {len(f)} falls")
        rise_delays.append(r[0] - step_in)
        fall_delays.append(f[0] - step_out)
    vth = km.column(table, "v(vth)")[0]
    trip_d = vth - trips["rise"]
    start_d = vth - VREF
    tau, t_d, residual = fit.fit_delay(overdrives, rise_delays, trip_d, start_d)
    return {"hysteresis": hysteresis, "trip_rise": trips["rise"], "tau": tau, "delay": t_d,
            "residual": residual, "rise_delays": rise_delays, "fall_delays": fall_delays}


# --------------------------------------------------------------------------- model runs

def run_model(folder, params, args, name):
    """Run the model binary; returns its printed figures as a dict."""
    if not os.path.isfile(MODEL) or not os.access(MODEL, os.X_OK):
        raise BenchError(f"no model binary {MODEL}: run `make model` first")
    command = [MODEL, f"+params={params}"] + args
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise BenchError(f"model run {name} failed (see {name}.log)")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wave(path):
    """The model's wave file: time_s csa_v sh_clean_v sh_v dout_toward dout_away."""
    table = km.read_table(path)
    return km.column(table, "time_s"), km.column(table, "sh_clean_v")


def write_pattern(path, bits):
    with open(path, "w") as handle:
        handle.write(" ".join(str(b) for b in bits) + "\n")


def write_params(path, values):
    with open(path, "w") as handle:
        handle.write("# kabrel channel model parameters: written by tools/model_bench.py from this corner's block runs\n")
        for name, value in values:
            handle.write(f"{name} {value:.9g}\n")


# --------------------------------------------------------------------------- bench

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (signoff sets them)")
    for path in (header, netlist, MODEL):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}" + (": run `make model` first" if path == MODEL else ""))
    header_text = open(header).read()
    bench = lambda name: os.path.join(ROOT, "benches", name)  # noqa: E731

    # BLOCK RUNS
    # The two long transients go first. The fits run here as their runs come in, while the pool
    # works through the offset samples.
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        frames = pool.submit(ngspice, folder, "frames", deck(bench("frames.sp"), header, netlist))
        pileup = pool.submit(ngspice, folder, "csa_pileup", deck(bench("model/csa_pileup.sp"), header, netlist))
        rf = pool.submit(ngspice, folder, "rf_iv", deck(bench("model/rf_iv.sp"), header, netlist))
        pulse = pool.submit(ngspice, folder, "pulse", deck(bench("pulse.sp"), header, netlist))
        trip = pool.submit(ngspice, folder, "disc_trip", deck(bench("model/disc_trip.sp"), header, netlist))
        noise = pool.submit(ngspice, folder, "noise", deck(bench("noise.sp"), header, netlist))
        bias = pool.submit(ngspice, folder, "bias_out", deck(bench("model/bias_out.sp"), header, netlist))
        table = rf_table(rf.result())
        shaper_run = pool.submit(ngspice, folder, "shaper_step",
                                 deck(bench("model/shaper_step.sp"), header, netlist,
                                      {"vin0": f"{table['rest']:.6f}"}))
        offsets = []
        for seed in range(1, SAMPLES + 1):
            sample_header = os.path.join(folder, f"header_mismatch_{seed}.spice")
            with open(sample_header, "w") as handle:
                handle.write(mismatch_header(header_text, seed))
            offsets.append(pool.submit(ngspice, folder, f"offset_{seed}",
                                       deck(bench("offset.sp"), sample_header, netlist)))
        disc = disc_figures(trip.result(), header, netlist, folder)
        shaper = shaper_fit(shaper_run.result())
        pulse_table = km.read_table(os.path.join(pulse.result(), "pulse.dat"))
        transistor = post_pulse.pulse_bench_figures(pulse_table)
        csa = csa_fits(pulse_table, table, {"v_gate": 0.05, "tau": 500e-9, "knee": 0.05})
        gate_model, gate_error = gate_fit(pileup.result(), csa["a"], table)
        csa = csa_fits(pulse_table, table, gate_model)
        noise_folder = noise.result()
        spectrum = km.read_table(os.path.join(noise_folder, "noise_spec.dat"))
        noise_figures = post_noise.noise_figures(km.read_table(os.path.join(noise_folder, "noise_tran.dat")), spectrum)
        taus, noise_fit_db = fit.fit_noise(km.column(spectrum, "frequency"), km.column(spectrum, "onoise_spectrum"))
        bias_table = km.read_table(os.path.join(bias.result(), "bias_out.dat"))
        bias_time = km.column(bias_table, "time")
        bias_currents = {name: km.mean_over(bias_time, km.column(bias_table, f"i(v{name})"), 50e-9, 100e-9)
                         for name in ("csa", "sh", "disc")}
        frames_folder = frames.result()
        offset_folders = [job.result() for job in offsets]

    sigma_noise = 1e-3 * noise_figures["vn_rms_mv"]
    noise_scale = sigma_noise / math.sqrt(fit.noise_unit_variance(*taus, STEP))
    samples = [post_offset.offset_figures(km.read_table(os.path.join(f, "offset.dat"))) for f in offset_folders]
    offset_mean, offset_sigma = fit.sample_sigma([1e-3 * s["offset_mv"] for s in samples])
    base_mean = sum(1e-3 * s["baseline_mv"] for s in samples) / len(samples)

    # PARAMETERS
    params = os.path.join(folder, "model_params.txt")
    values = [("step_s", STEP), ("frame_s", FRAME), ("hit_start_s", HIT_START), ("hit_edge_s", HIT_EDGE),
              ("hit_length_s", HIT_LENGTH), ("vref_v", VREF),
              ("csa_gain_a_v_per_c", csa["a"]["gain"]), ("csa_f0_a_hz", csa["a"]["f0"]), ("csa_q_a", csa["a"]["q"]),
              ("csa_gain_b_v_per_c", csa["b"]["gain"]), ("csa_f0_b_hz", csa["b"]["f0"]), ("csa_q_b", csa["b"]["q"]),
              ("rf_v_gate_v", gate_model["v_gate"]), ("rf_tau_gate_s", gate_model["tau"]),
              ("rf_knee_gate_v", gate_model["knee"]),
              ("rf_points", len(table["current"])), ("rf_dv_min_v", table["dv_min"]),
              ("rf_dv_step_v", table["dv_step"])]
    values += [(f"rf_i_{k}_a", i) for k, i in enumerate(table["current"])]
    values += [("shaper_gain", shaper["gain"]), ("shaper_tau_hp_s", shaper["tau_hp"]),
               ("shaper_f0_hz", shaper["f0"]), ("shaper_q", shaper["q"]), ("shaper_base_v", base_mean),
               ("shaper_min_v", shaper["min"]), ("shaper_max_v", shaper["max"]),
               ("noise_scale_v", noise_scale), ("noise_tau_a_s", taus[0]), ("noise_tau_b_s", taus[1]),
               ("noise_tau_c_s", taus[2]),
               ("disc_trip_v", -(offset_mean + base_mean)), ("disc_hyst_v", disc["hysteresis"]),
               ("disc_tau_s", max(disc["tau"], STEP)), ("disc_delay_s", max(disc["delay"], 2 * STEP)),
               ("offset_sigma_v", offset_sigma)]
    write_params(params, values)

    # MODEL: ONE HIT PER RANGE
    single = os.path.join(folder, "single_hit.txt")
    # nine frames after the hit, so that a slow pulse (a fault, a slow corner) still has its peak + 40 ns
    write_pattern(single, [0, 0, 1] + [0] * 9)
    t_hit = 2 * FRAME + HIT_START
    model_pulse = {}
    for side, range_b in (("a", 0), ("b", 1)):
        wave = os.path.join(folder, f"model_pulse_{side}.dat")
        run_model(folder, params, [f"+pattern={single}", "+noise=0", "+offset_sigmas=0", f"+range={range_b}",
                                   f"+charge_ac={CHARGE * 1e18:g}", f"+threshold_mv={THRESHOLD * 1e3:g}",
                                   f"+wave={wave}"], f"model_pulse_{side}")
        t, sh = read_wave(wave)
        model_pulse[side] = (t, sh, km.pulse_figures(t, sh, t_hit))
    peak_model = model_pulse["a"][2]["peak"]
    peak_transistor = 1e-3 * transistor["peak_a_mv"]
    with open(os.path.join(folder, "model_pulse.csv"), "w") as handle:
        handle.write("time_ns,transistor_mv,model_mv\n")
        t_tr = km.column(pulse_table, "time")
        sh_tr = km.column(pulse_table, "v(xa.sh_out)")
        base_tr = km.mean_over(t_tr, sh_tr, t_hit - 2e-9, t_hit)
        t, sh, figures = model_pulse["a"]
        tr = fit.resample(t_tr, sh_tr, t_hit - 2e-9, STEP, int(42e-9 / STEP))
        for k, v in enumerate(tr):
            when = t_hit - 2e-9 + k * STEP
            index = int(round(when / STEP))
            handle.write(f"{1e9 * (when - t_hit):.4f},{1e3 * (v - base_tr):.4f},"
                         f"{1e3 * (sh[index] - figures['baseline']):.4f}\n")

    # MODEL: THE FRAMES PATTERN, HIT EXCURSIONS AGAINST THE TRANSISTORS
    pattern = km.read_pattern(PATTERN)
    listed = os.path.join(folder, "frames_pattern.txt")
    write_pattern(listed, pattern["leadin"] + pattern["counted"] + [0])
    wave = os.path.join(folder, "model_frames.dat")
    run_model(folder, params, [f"+pattern={listed}", "+noise=0", "+offset_sigmas=0", "+range=0",
                               f"+leadin={len(pattern['leadin'])}", f"+charge_ac={CHARGE * 1e18:g}",
                               f"+threshold_mv={THRESHOLD * 1e3:g}", f"+wave={wave}"], "model_frames")
    t, sh = read_wave(wave)
    first, count = len(pattern["leadin"]), len(pattern["counted"])
    model_depth = km.frame_excursions(t, sh, VREF, FRAME, first, count)
    frames_table = km.read_table(os.path.join(frames_folder, "frames.dat"))
    transistor_frames = post_frames.frames_figures(frames_table, pattern["leadin"], pattern["counted"])
    hits = [i for i, hit in enumerate(pattern["counted"]) if hit]
    model_hits = [model_depth[i] for i in hits]
    transistor_hits = [1e-3 * transistor_frames["excursions_mv"][i] for i in hits]
    least_m, least_t = min(model_hits), min(transistor_hits)
    mean_m, mean_t = sum(model_hits) / len(hits), sum(transistor_hits) / len(hits)
    excursion_error = 100 * max(abs(least_m - least_t) / least_t, abs(mean_m - mean_t) / mean_t)

    # MODEL: ERROR RATE
    errors = run_model(folder, params, [f"+frames={FRAMES}", f"+leadin={LEADIN}", f"+occupancy={OCCUPANCY}",
                                        f"+seed={SEED}", f"+charge_ac={CHARGE * 1e18:g}",
                                        f"+threshold_mv={THRESHOLD * 1e3:g}", f"+offset_sigmas={SIGMAS}",
                                        "+range=0"], "model_errors")
    for name in ("frames", "errors_toward", "errors_away"):
        if name not in errors:
            raise BenchError(f"the error run printed no {name}")
    if errors["frames"] < FRAMES:
        raise BenchError(f"the error run counted {errors['frames']:g} frames of {FRAMES}")
    upper_toward = 1e6 * fit.poisson_upper(int(errors["errors_toward"])) / errors["frames"]
    upper_away = 1e6 * fit.poisson_upper(int(errors["errors_away"])) / errors["frames"]

    # FIGURES
    print("model figures: the real-number model (model/kabrel_channel.sv, Verilator) with this corner's "
          "block parameters; transistor figures from the same corner's decks")
    km.emit("error_ppm", max(upper_toward, upper_away))
    km.emit("error_toward_ppm", upper_toward)
    km.emit("error_away_ppm", upper_away)
    for name in ("frames", "errors_toward", "errors_away", "missed_toward", "missed_away", "double_toward",
                 "double_away", "false_toward", "false_away"):
        km.emit(name, errors[name], digits=10)
    km.emit("peak_error_pct", 100 * abs(peak_model - peak_transistor) / peak_transistor)
    km.emit("model_peak_a_mv", 1e3 * peak_model)
    km.emit("transistor_peak_a_mv", 1e3 * peak_transistor)
    km.emit("model_range_ratio", model_pulse["b"][2]["peak"] / peak_model)
    km.emit("model_settle_a_ns", 1e9 * model_pulse["a"][2]["settle"])
    km.emit("model_settle_b_ns", 1e9 * model_pulse["b"][2]["settle"])
    km.emit("excursion_error_pct", excursion_error)
    km.emit("model_least_excursion_mv", 1e3 * least_m)
    km.emit("transistor_least_excursion_mv", 1e3 * least_t)
    km.emit("model_mean_excursion_mv", 1e3 * mean_m)
    km.emit("transistor_mean_excursion_mv", 1e3 * mean_t)
    km.emit("offset_mean_mv", 1e3 * offset_mean)
    km.emit("offset_sigma_mv", 1e3 * offset_sigma)
    km.emit("offset_samples", len(samples))
    km.emit("noise_sigma_mv", 1e3 * sigma_noise)
    km.emit("noise_fit_db", noise_fit_db)
    km.emit("csa_fit_error_pct", 100 * max(csa["a"]["error"], csa["b"]["error"]))
    km.emit("gate_fit_error_pct", 100 * gate_error)
    km.emit("shaper_fit_error_pct", 100 * shaper["error"])
    km.emit("disc_hysteresis_mv", 1e3 * disc["hysteresis"])
    km.emit("shaper_tau_hp_ns", 1e9 * shaper["tau_hp"])
    for name, current in bias_currents.items():
        km.emit(f"ib_{name}_ua", 1e6 * current)
    km.emit("disc_delay_fit_ps", 1e12 * disc["residual"])
    km.emit("rf_shift_4n8_mv", 1e3 * table["dv_at_4n8"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, km.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"model bench failed: {error}")
        sys.exit(1)
