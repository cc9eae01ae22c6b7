"""Short tests of the measurement code in tools/: known answers, both orders, and inputs
that must fail. Synthetic waveforms only; no simulator is needed."""

import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import kabrel_margin as kmg  # noqa: E402
import kabrel_measure as km  # noqa: E402
import post_frames  # noqa: E402
import post_loops  # noqa: E402
import post_noise  # noqa: E402
import post_offset  # noqa: E402
import post_pulse  # noqa: E402
import post_startup  # noqa: E402

NS = 1e-9


def grid(stop, step):
    n = int(round(stop / step))
    return [i * step for i in range(n + 1)]


def write_table(folder, name, columns):
    """A wrdata-like file: header of names, then rows."""
    names = list(columns)
    rows = zip(*[columns[n] for n in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def shaper_pulse(t, t_hit, peak, tau=1.6 * NS, under=0.0, tau_under=100 * NS, base=0.70):
    """A negative CR-RC-like pulse of height `peak` below `base`, peaking near t_hit + tau,
    with an optional slow positive undershoot (overshoot above base) of `under` volts."""
    out = []
    for x in t:
        s = x - t_hit
        if s <= 0:
            out.append(base)
            continue
        shape = (s / tau) * math.exp(1 - s / tau)
        tail = under * (1 - math.exp(-s / tau)) * math.exp(-s / tau_under)
        out.append(base - peak * shape + tail)
    return out


def dout_edges(t, edges, width=3 * NS, vdd=1.2):
    """DOUT high for `width` after each edge time."""
    return [vdd if any(e <= x < e + width for e in edges) else 0.0 for x in t]


class Waveforms(unittest.TestCase):
    def test_crossings_directions(self):
        t = [0, 1, 2, 3, 4]
        v = [0, 1, 0, 1, 0]
        self.assertEqual(km.crossings(t, v, 0.5, "rise"), [0.5, 2.5])
        self.assertEqual(km.crossings(t, v, 0.5, "fall"), [1.5, 3.5])

    def test_edges_per_frame_double_edge(self):
        t = grid(60 * NS, 0.05 * NS)
        # frame 1: one edge, its pulse ending in frame 2 (a swapped edge would move it);
        # frame 3: two edges (a re-crossing); frame 4: an edge at its very start
        v = dout_edges(t, [18.5 * NS, 32 * NS, 36 * NS, 40.2 * NS], width=2 * NS)
        counts = km.edges_per_frame(t, v, 0.6, 10 * NS, 0, 6)
        self.assertEqual(counts, [0, 1, 0, 2, 1, 0])
        self.assertEqual(km.wrong_frames(counts, [0, 1, 0, 1, 1, 0]), 1)
        self.assertEqual(km.wrong_frames(counts, [0, 1, 1, 1, 0, 0]), 3)

    def test_edges_need_the_whole_record(self):
        t = grid(25 * NS, 0.1 * NS)
        with self.assertRaises(km.MeasureError):
            km.edges_per_frame(t, [0.0] * len(t), 0.6, 10 * NS, 0, 3)

    def test_mean_over_known(self):
        t = grid(10 * NS, 0.01 * NS)
        y = [x / NS for x in t]          # a ramp 0..10
        self.assertAlmostEqual(km.mean_over(t, y, 2 * NS, 4 * NS), 3.0, places=6)
        with self.assertRaises(km.MeasureError):
            km.mean_over(t, y, 4 * NS, 2 * NS)

    def test_pulse_known_answer(self):
        t = grid(80 * NS, 0.02 * NS)
        v = shaper_pulse(t, 21 * NS, 0.200)
        fig = km.pulse_figures(t, v, 21 * NS)
        self.assertAlmostEqual(fig["peak"], 0.200, delta=0.001)
        self.assertAlmostEqual(fig["t_peak"], 22.6 * NS, delta=0.05 * NS)
        self.assertAlmostEqual(fig["baseline"], 0.70, delta=1e-6)
        # CR-RC falls within 5% where (s/tau) exp(1 - s/tau) = 0.05: s = 5.7 tau; from the peak 4.7 tau
        self.assertAlmostEqual(fig["settle"], 4.72 * 1.6 * NS, delta=0.1 * NS)

    def test_pulse_sign(self):
        t = grid(80 * NS, 0.02 * NS)
        upward = [1.4 - x for x in shaper_pulse(t, 21 * NS, 0.200)]   # a positive-going pulse
        with self.assertRaises(km.MeasureError):
            km.pulse_figures(t, upward, 21 * NS)

    def test_undershooting_pulse_reports_full_window(self):
        t = grid(80 * NS, 0.02 * NS)
        # a 6% slow overshoot above baseline: never back inside +-5% within 40 ns
        v = shaper_pulse(t, 21 * NS, 0.200, under=0.012, tau_under=200 * NS)
        fig = km.pulse_figures(t, v, 21 * NS)
        self.assertEqual(fig["settle"], 40 * NS)
        # a 3% one settles, and later than the clean pulse but well inside the window
        v = shaper_pulse(t, 21 * NS, 0.200, under=0.006, tau_under=200 * NS)
        fig = km.pulse_figures(t, v, 21 * NS)
        self.assertLess(fig["settle"], 15 * NS)

    def test_pulse_needs_the_window(self):
        t = grid(50 * NS, 0.02 * NS)
        with self.assertRaises(km.MeasureError):
            km.pulse_figures(t, shaper_pulse(t, 21 * NS, 0.2), 21 * NS)

    def test_trip_point(self):
        t = grid(450 * NS, 0.1 * NS)
        vth = [0.67 if x < 50 * NS else 0.67 + 0.06 * (x - 50 * NS) / (400 * NS) for x in t]
        dout = [1.2 if v > 0.697 else 0.0 for v in vth]
        self.assertAlmostEqual(km.trip_point(t, vth, dout, 0.6), 0.697, delta=0.0002)
        with self.assertRaises(km.MeasureError):
            km.trip_point(t, vth, [1.2] * len(t), 0.6)      # starts high
        with self.assertRaises(km.MeasureError):
            km.trip_point(t, vth, [0.0] * len(t), 0.6)      # never rises


def one_pole_loop(f, a0, fp, f2=None):
    """T(f) = a0 / (1 + jf/fp) / (1 + jf/f2)."""
    out = []
    for x in f:
        g = a0 / (1 + 1j * x / fp)
        if f2:
            g /= 1 + 1j * x / f2
        out.append(g)
    return out


def injections(T, zo, zi):
    """Voltages and currents of the two injections for a loop of total gain T whose driver
    has output impedance zo and whose load has input impedance zi (Middlebrook's model:
    the driver is an ideal source A*vy behind zo with A = T (zo + zi) / zi)."""
    vx, vy, ix, iy = [], [], [], []
    for t in T:
        a = t * (zo + zi) / zi
        # voltage run: vy - vx = 1; vx = -a vy * zi/(zo+zi) ... solve the two-node loop:
        # the driver drives zo into node x, a series 1 V to y, and y feeds zi.
        # current i around: -a*vy - i*zo - i*zi + 1 = 0 with vy = i*zi
        i = 1 / (zo + zi + a * zi)
        y = i * zi
        vx.append(y - 1)
        vy.append(y)
        # current run: 1 A into the joined node; node voltage v: (v + a v)/zo + v/zi = 1
        v = 1 / ((1 + a) / zo + 1 / zi)
        ix.append(-(v + a * v) / zo)     # from the driver into the node
        iy.append(v / zi)                # from the node into the load
    return vx, vy, ix, iy


class Loops(unittest.TestCase):
    def setUp(self):
        self.f = [10 ** (1 + k / 20) for k in range(0, 200)]

    def test_double_injection_known_loop(self):
        T = one_pole_loop(self.f, 600, 1e5, 2e9)
        for zo, zi in ((1e3, 1e6), (1e6, 1e3)):          # both impedance orders
            got = km.double_injection(*injections(T, zo, zi))
            for a, b in zip(got, T):
                self.assertLess(abs(a - b), 1e-6 * abs(b) + 1e-9)

    def test_margins_known_answer(self):
        # two poles: T = 600 / (1 + jf/1e5)(1 + jf/f2); ugf ~ 600e5 = 60 MHz when f2 >> ugf
        T = one_pole_loop(self.f, 600, 1e5, 60e6)
        m = km.loop_margins(self.f, T)
        self.assertAlmostEqual(m["a0"], 600, delta=1)
        # exact: |T| = 1 at f with (f/1e5)^2 (1 + (f/60e6)^2) ~= 600^2 -> f ~ 47 MHz
        self.assertAlmostEqual(m["ugf"] / 1e6, 47.1, delta=0.5)
        pm = 180 - math.degrees(math.atan(m["ugf"] / 1e5) + math.atan(m["ugf"] / 60e6))
        self.assertAlmostEqual(m["pm"], pm, delta=0.5)
        self.assertAlmostEqual(m["pm"], 52.0, delta=1.0)

    def test_margins_fail_without_crossing(self):
        with self.assertRaises(km.MeasureError):
            km.loop_margins(self.f, one_pole_loop(self.f, 600, 1e15))
        with self.assertRaises(km.MeasureError):
            km.loop_margins(self.f, one_pole_loop(self.f, 0.5, 1e5))

    def test_post_loops_figures_and_order(self):
        ta = one_pole_loop(self.f, 800, 1e5, 100e6)
        tb = one_pole_loop(self.f, 800, 1e5, 300e6)
        ts = one_pole_loop(self.f, 300, 3e6, 3e9)
        vrun, irun = {"frequency": self.f}, {"frequency": self.f}
        for k, T in (("1", ta), ("2", tb), ("3", ts)):
            vx, vy, ix, iy = injections(T, 2e3, 1e7)
            vrun[f"v(x{k})"], vrun[f"v(y{k})"] = vx, vy
            irun[f"i(vmx{k})"], irun[f"i(vmy{k})"] = ix, iy
        fig = post_loops.loops_figures(vrun, irun)
        self.assertAlmostEqual(fig["a0_csa"], 800, delta=1)
        self.assertGreater(fig["pm_csa_b_deg"], fig["pm_csa_a_deg"] + 10)   # not swapped
        want = km.loop_margins(self.f, ts)["pm"]
        self.assertAlmostEqual(fig["pm_shaper_deg"], want, delta=0.1)


class Benches(unittest.TestCase):
    """The post scripts' figures from synthetic bench records."""

    def frames_table(self, edges, tframe=10 * NS, frames=6, shift=0.1, depths=None):
        t = grid(frames * tframe, 0.05 * NS)
        depths = depths or {}
        sh = [0.70] * len(t)
        for k, depth in depths.items():
            sh = [y + (s_ - 0.70) for y, s_ in zip(sh, shaper_pulse(t, k * tframe + 1 * NS, depth))]
        return {
            "time": t,
            "v(dout)": dout_edges(t, edges, width=2 * NS),
            "v(vref)": [0.70] * len(t),
            "v(xch.sh_out)": sh,
            "v(vdd)": [1.2] * len(t),
            "v(tfmark)": [tframe / NS] * len(t),
            "v(xch.csa_out)": [0.5 + (shift if x > 2 * tframe else 0) for x in t],
            "i(vdd)": [-0.5e-3 if x < 2 * tframe else -1.0e-3 for x in t],
        }

    def test_frames_known_answer(self):
        lead, counted = [1, 0], [0, 1, 1, 0]
        table = self.frames_table([2.5 * NS, 33 * NS, 43 * NS])
        fig = post_frames.frames_figures(table, lead, counted)
        self.assertEqual(fig["wrong_frames"], 0)
        self.assertAlmostEqual(fig["power_mw"], 1.2, places=3)     # 1 mA at 1.2 V, counted frames only
        self.assertAlmostEqual(fig["csa_shift_mv"], 100, delta=0.5)
        self.assertEqual(fig["leadin_wrong_frames"], 0)

    def test_frames_double_and_missing(self):
        lead, counted = [1, 0], [0, 1, 1, 0]
        # a double edge in frame 3, and an edge in the empty frame 5
        table = self.frames_table([2.5 * NS, 33 * NS, 43 * NS, 47 * NS, 55 * NS])
        self.assertEqual(post_frames.frames_figures(table, lead, counted)["wrong_frames"], 2)
        # the hit in frame 4 missing
        table = self.frames_table([2.5 * NS, 33 * NS])
        self.assertEqual(post_frames.frames_figures(table, lead, counted)["wrong_frames"], 1)

    def test_frames_excursion_and_fall_known_answer(self):
        lead, counted = [1, 0], [0, 1, 1, 0]
        # hits of 150 mV in frame 3 and 120 mV in frame 4 (on 2 mV of the first one's tail);
        # DOUT high 2 ns from 33 and 43 ns
        table = self.frames_table([2.5 * NS, 33 * NS, 43 * NS], depths={3: 0.150, 4: 0.120})
        fig = post_frames.frames_figures(table, lead, counted)
        self.assertAlmostEqual(fig["least_excursion_mv"], 122, delta=1.0)
        self.assertAlmostEqual(fig["latest_fall_ns"], 5.0, delta=0.06)   # 45 ns, 5 ns into frame 4
        self.assertAlmostEqual(fig["empty_excursion_mv"], 6.6, delta=0.3)   # frame 5 opens on the tail
        # the other order: the smaller pulse first; a late fall 12 ns after its frame starts
        table = self.frames_table([2.5 * NS, 33 * NS, 48 * NS], depths={3: 0.120, 4: 0.150})
        table["v(dout)"] = dout_edges(table["time"], [2.5 * NS, 33 * NS], width=2 * NS)
        table["v(dout)"] = [max(a, b) for a, b in zip(
            table["v(dout)"], dout_edges(table["time"], [48 * NS], width=4 * NS))]
        fig = post_frames.frames_figures(table, lead, counted)
        self.assertAlmostEqual(fig["least_excursion_mv"], 120, delta=1.0)
        self.assertAlmostEqual(fig["latest_fall_ns"], 12.0, delta=0.06)

    def test_frames_without_any_edge(self):
        # no DOUT edge at all: the missed hits are counted, and no fall time is made up
        lead, counted = [1, 0], [0, 1, 1, 0]
        table = self.frames_table([2.5 * NS], depths={3: 0.150, 4: 0.120})
        fig = post_frames.frames_figures(table, lead, counted)
        self.assertEqual(fig["wrong_frames"], 2)
        self.assertIsNone(fig["latest_fall_ns"])

    def test_edge_that_never_falls(self):
        t = grid(40 * NS, 0.1 * NS)
        v = [1.2 if x > 21 * NS else 0.0 for x in t]
        with self.assertRaises(km.MeasureError):
            km.latest_fall(t, v, 0.6, 10 * NS, 2, 2)

    def test_frames_tframe_from_record(self):
        # the same edges in 7.5 ns frames land elsewhere: the frame length is read, not assumed
        table = self.frames_table([2 * NS, 24 * NS, 31 * NS], tframe=7.5 * NS, frames=6)
        fig = post_frames.frames_figures(table, [1, 0], [0, 1, 1, 0])
        self.assertEqual(fig["wrong_frames"], 0)

    def pulse_table(self, peak_a, peak_b, step_a, step_b, under=0.0):
        t = grid(80 * NS, 0.02 * NS)
        thit = 21 * NS

        def step(h):
            return [0.5 + (h * min(1.0, (x - thit) / (2 * NS)) if x > thit else 0) for x in t]
        return {
            "time": t,
            "v(xa.sh_out)": shaper_pulse(t, thit, peak_a, under=under),
            "v(xb.sh_out)": shaper_pulse(t, thit, peak_b, under=under * peak_b / max(peak_a, 1e-9)),
            "v(xa.csa_out)": step(step_a),
            "v(xb.csa_out)": step(step_b),
            "v(vrefa)": [0.70] * len(t),
            "v(thmark)": [thit / NS] * len(t),
        }

    def test_pulse_known_answer_both_orders(self):
        fig = post_pulse.pulse_bench_figures(self.pulse_table(0.210, 0.053, 0.030, 0.0075))
        self.assertAlmostEqual(fig["peak_a_mv"], 210, delta=1)
        self.assertAlmostEqual(fig["peak_b_mv"], 53, delta=0.5)
        self.assertAlmostEqual(fig["range_ratio"], 53 / 210, delta=0.003)
        self.assertAlmostEqual(fig["gain_a"], 7.0, delta=0.05)
        self.assertAlmostEqual(fig["baseline_a_mv"], 0.0, delta=0.01)
        swapped = post_pulse.pulse_bench_figures(self.pulse_table(0.053, 0.210, 0.0075, 0.030))
        self.assertAlmostEqual(swapped["range_ratio"], 210 / 53, delta=0.05)
        self.assertAlmostEqual(swapped["peak_a_mv"], 53, delta=0.5)

    def test_pulse_undershoot_settle(self):
        fig = post_pulse.pulse_bench_figures(self.pulse_table(0.210, 0.053, 0.030, 0.0075, under=0.022))
        self.assertEqual(fig["settle_a_ns"], 40)
        self.assertEqual(fig["settle_b_ns"], 40)

    def test_noise_known_answer(self):
        # white 100 nV/sqrt(Hz) from 0 to 1 GHz: 3.162 mV rms
        f = [k * 1e7 for k in range(0, 101)]
        self.assertAlmostEqual(post_noise.rms_from_spectrum(f, [1e-7] * len(f)), 3.1623e-3, delta=1e-6)
        t = grid(45 * NS, 0.02 * NS)
        tran = {"time": t, "v(xch.sh_out)": shaper_pulse(t, 21 * NS, 0.200),
                "v(thmark)": [21.0] * len(t)}
        fig = post_noise.noise_figures(tran, {"frequency": f, "onoise_spectrum": [1e-7] * len(f)})
        self.assertAlmostEqual(fig["peak_per_e_uv"], 200, delta=1)
        self.assertAlmostEqual(fig["enc_e"], 3.1623e-3 / 200e-6, delta=0.1)     # 15.8 e-

    def test_offset_sign(self):
        t = grid(450 * NS, 0.1 * NS)
        vth = [0.67 if x < 50 * NS else 0.67 + 0.06 * (x - 50 * NS) / (400 * NS) for x in t]
        for trip, want in ((0.696, 4.0), (0.703, -3.0)):
            table = {"time": t, "v(vth)": vth, "v(vref)": [0.70] * len(t), "v(vdd)": [1.08] * len(t),
                     "v(dout)": [1.08 if v > trip else 0.0 for v in vth],
                     "v(xch.sh_out)": [trip] * len(t)}
            self.assertAlmostEqual(post_offset.offset_figures(table)["offset_mv"], want, delta=0.2)

    def test_startup_known_answer(self):
        tframe, thits = 10 * NS, 20e-6
        t = [0.0, 10e-6, 18e-6] + [thits - tframe + k * 0.05 * NS for k in range(0, 2601)]
        hits = [1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0]
        edges = [thits + k * tframe + 3 * NS for k, h in enumerate(hits) if h]
        table = {"time": t, "v(dout)": dout_edges(t, edges, width=2 * NS),
                 "v(vdd)": [1.2] * len(t), "v(tfmark)": [10.0] * len(t), "v(thmark)": [20.0] * len(t),
                 "i(vdd)": [-480e-6] * len(t), "i(vsu)": [-30e-9] * len(t)}
        fig = post_startup.startup_figures(table, hits)
        self.assertEqual(fig["wrong_frames"], 0)
        self.assertAlmostEqual(fig["i_startup_na"], 30, delta=0.01)
        self.assertAlmostEqual(fig["idd_ua"], 480, delta=0.01)
        edges.pop(2)                                   # one hit lost
        table["v(dout)"] = dout_edges(t, edges, width=2 * NS)
        self.assertEqual(post_startup.startup_figures(table, hits)["wrong_frames"], 1)


class BadInput(unittest.TestCase):
    """A missing or garbled record must fail, and the post scripts must exit non-zero."""

    def run_post(self, script, folder):
        env = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", script)],
                              env=env, capture_output=True, text=True)

    def test_missing_files(self):
        with tempfile.TemporaryDirectory() as folder:
            for script in ("post_frames.py", "post_pulse.py", "post_noise.py", "post_offset.py",
                           "post_loops.py", "post_startup.py"):
                result = self.run_post(script, folder)
                self.assertNotEqual(result.returncode, 0, script)
                self.assertNotIn(" = ", result.stdout.replace("measure failed", ""), script)

    def test_garbled_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x.dat")
            for text in ("", "time v(a)\n", "time v(a)\n0 1\n1e-9 abc\n", "time v(a)\n0 1\n1e-9\n",
                         "0 1\n1 2\n3 4\n", "time v(a)\n0 nan\n1 2\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(km.MeasureError, msg=repr(text)):
                    km.read_table(path)

    def test_garbled_complex(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x.dat")
            for text in ("frequency v(a) v(b)\n1 2 3\n2 3 4\n", "frequency v(a)\n1 2\n2 3\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(km.MeasureError, msg=repr(text)):
                    km.read_complex_table(path)
            with open(path, "w") as handle:
                handle.write("frequency v(a) v(a)\n1 2 3\n2 3 4\n")
            self.assertEqual(km.read_complex_table(path)["v(a)"], [2 + 3j, 3 + 4j])

    def test_garbled_frames_record(self):
        with tempfile.TemporaryDirectory() as folder:
            t = grid(100 * NS, 0.1 * NS)
            write_table(folder, "frames.dat", {"time": t, "v(dout)": [0.0] * len(t)})  # columns missing
            self.assertNotEqual(self.run_post("post_frames.py", folder).returncode, 0)

    def test_bad_pattern(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.txt")
            for text in ("counted: 0 1 2\n", "counted 0 1\n", "counted:\n"):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(km.MeasureError):
                    km.read_pattern(path)

    def test_emit_refuses_nan(self):
        with self.assertRaises(km.MeasureError):
            km.emit("x", float("nan"))


class Margin(unittest.TestCase):
    """The Gaussian error estimate of tools/kabrel_margin.py."""

    def test_known_answer(self):
        # one hit exactly at the needed excursion misses half the time; one far past never
        rate = kmg.errors_per_frame([100.0, 200.0], [1, 1], 100.0, 10.0)
        self.assertAlmostEqual(rate, 0.25, places=9)
        # a hit one sigma past the trip misses with P = 0.1587, one sigma short with 0.8413;
        # an empty frame one sigma short of the trip fires with 0.1587
        self.assertAlmostEqual(kmg.errors_per_frame([110.0], [1], 100.0, 10.0), 0.158655, places=5)
        self.assertAlmostEqual(kmg.errors_per_frame([90.0], [1], 100.0, 10.0), 0.841345, places=5)
        self.assertAlmostEqual(kmg.errors_per_frame([90.0], [0], 100.0, 10.0), 0.158655, places=5)

    def test_offset_both_ways(self):
        depth, hits = [130.0, 20.0, 140.0], [1, 0, 1]
        out = kmg.both_ways(depth, hits, 90.0, -10.0, 4.0, 10.0)
        self.assertAlmostEqual(out["needed_toward_mv"], 88.0)
        self.assertAlmostEqual(out["needed_away_mv"], 112.0)
        self.assertLess(out["toward"], out["away"])
        self.assertEqual(out["worst"], out["away"])
        # an empty frame near the trip makes 'toward' the worse one
        out = kmg.both_ways([200.0, 85.0], [1, 0], 90.0, -10.0, 4.0, 10.0)
        self.assertGreater(out["toward"], out["away"])
        self.assertEqual(out["worst"], out["toward"])

    def test_bad_input(self):
        for args in (([100.0], [1, 0], 100.0, 10.0), ([100.0], [2], 100.0, 10.0),
                     ([100.0], [1], 100.0, 0.0), ([float("nan")], [1], 100.0, 10.0),
                     ([], [], 100.0, 10.0), (["x"], [1], 100.0, 10.0)):
            with self.assertRaises(kmg.MarginError):
                kmg.errors_per_frame(*args)

    def test_sigma_interval(self):
        samples = [1.0, -1.0] * 100
        out = kmg.sigma_interval(samples)
        self.assertAlmostEqual(out["sigma"], math.sqrt(200 / 199), places=9)
        self.assertLess(out["low"], out["sigma"])
        self.assertGreater(out["high"], out["sigma"])
        # 200 samples: the 95% interval is about -9% / +11% of sigma
        self.assertAlmostEqual(out["low"] / out["sigma"], 0.911, delta=0.005)
        self.assertAlmostEqual(out["high"] / out["sigma"], 1.110, delta=0.005)
        with self.assertRaises(kmg.MarginError):
            kmg.sigma_interval([2.0] * 30)
        with self.assertRaises(kmg.MarginError):
            kmg.sigma_interval([1.0, 2.0])


class Generated(unittest.TestCase):
    def test_hit_includes_are_current(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_hits.py"), "--check"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_leadin_occupancy(self):
        import gen_hits
        bits = gen_hits.leadin(120, 7)
        self.assertEqual(len(bits), 120)
        self.assertEqual(sum(bits), 36)
        pattern = km.read_pattern(os.path.join(ROOT, "tests", "cases", "frames_pattern.txt"))
        self.assertEqual(pattern["leadin"], bits)
        self.assertEqual(pattern["counted"], [0, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 0, 0,
                                              1, 1, 1, 1, 0, 1, 0, 0])
        margin = km.read_pattern(os.path.join(ROOT, "tests", "cases", "margin_pattern.txt"))
        self.assertEqual(margin["leadin"], bits)
        self.assertEqual(margin["margin"], gen_hits.leadin(300, 2027))


if __name__ == "__main__":
    unittest.main()
