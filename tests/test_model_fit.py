"""Tests of the model bench's fits and statistics (tools/model_fit.py, tools/model_bench.py)."""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import kabrel_measure as km  # noqa: E402
import model_bench as mb  # noqa: E402
import model_fit as fit  # noqa: E402

STEP = 25e-12


class PoissonBound(unittest.TestCase):
    def test_known_answers(self):
        # one-sided 95% upper bounds: 2.996 for none, 4.744 for one, 10.51 for five
        self.assertAlmostEqual(fit.poisson_upper(0), 2.9957, places=3)
        self.assertAlmostEqual(fit.poisson_upper(1), 4.7439, places=3)
        self.assertAlmostEqual(fit.poisson_upper(5), 10.513, places=2)

    def test_large_counts_join_smoothly(self):
        self.assertLess(abs(fit.poisson_upper(1001) - fit.poisson_upper(1000) - 1.03), 0.05)
        self.assertGreater(fit.poisson_upper(28500), 28500)

    def test_bad_counts_fail(self):
        for bad in (-1, 2.5):
            with self.assertRaises(km.MeasureError):
                fit.poisson_upper(bad)


class Sigma(unittest.TestCase):
    def test_known_answer_both_orders(self):
        for values in ([1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]):
            mean, sigma = fit.sample_sigma(values)
            self.assertAlmostEqual(mean, 2.5)
            self.assertAlmostEqual(sigma, math.sqrt(5 / 3))

    def test_equal_samples_fail(self):
        with self.assertRaises(km.MeasureError):
            fit.sample_sigma([3.2] * 20)

    def test_one_sample_fails(self):
        with self.assertRaises(km.MeasureError):
            fit.sample_sigma([1.0])


class MismatchHeader(unittest.TestCase):
    HEADER = "\n".join([
        "* ss_cold",
        ".lib /k/cornerMOSlv.lib mos_ss",
        ".lib /k/cornerMOShv.lib mos_ss",
        ".lib /k/cornerRES.lib res_wcs",
        ".lib /k/cornerCAP.lib cap_wcs",
        ".lib /k/cornerHBT.lib hbt_wcs",
        ".lib /k/cornerDIO.lib dio_ss",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 0"])

    def test_sections_renamed_and_seed_set(self):
        text = mb.mismatch_header(self.HEADER, 7)
        self.assertIn(".lib /k/cornerMOSlv.lib mos_ss_mismatch", text)
        self.assertIn(".lib /k/cornerRES.lib res_wcs_mismatch", text)
        self.assertIn(".lib /k/cornerCAP.lib cap_wcs_mismatch", text)
        self.assertIn(".lib /k/cornerDIO.lib dio_ss\n", text)
        self.assertIn("seed=7", text)
        self.assertNotIn("seed=1 ", text)

    def test_header_without_sections_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.mismatch_header("* nothing\n.temp 27", 3)


class DelayFit(unittest.TestCase):
    def test_known_pole_and_delay(self):
        tau, t_d, trip, start = 0.4e-9, 0.8e-9, 0.01, -0.09
        overdrives = [0.01, 0.02, 0.05, 0.1]
        delays = [t_d + tau * math.log((trip + v - start) / v) for v in overdrives]
        got_tau, got_d, residual = fit.fit_delay(list(reversed(overdrives)), list(reversed(delays)), trip, start)
        self.assertAlmostEqual(got_tau / tau, 1, places=6)
        self.assertAlmostEqual(got_d / t_d, 1, places=6)
        self.assertLess(residual, 1e-15)

    def test_one_point_fails(self):
        with self.assertRaises(km.MeasureError):
            fit.fit_delay([0.02], [1e-9], 0.01, -0.09)


class ShaperFit(unittest.TestCase):
    def test_recovers_a_known_response(self):
        ramp = [min(k * STEP / 1.8e-9, 1.0) * 0.03 for k in range(1200)]
        truth = (18.0, 0.9e-9, 250e6, 0.7)
        measured = fit.shaper_response(ramp, STEP, *truth)
        gain, tau_hp, f0, q, error = fit.fit_shaper(ramp, measured, STEP)
        model = fit.shaper_response(ramp, STEP, gain, tau_hp, f0, q)
        peak = max(abs(v) for v in measured)
        self.assertLess(error, 2e-3)
        # the peak (what the model is judged on) comes back within 0.2%
        self.assertAlmostEqual(max(abs(v) for v in model) / peak, 1, delta=2e-3)
        # gain * tau_hp is the slope response, unique whichever pole the fit calls high-pass
        self.assertAlmostEqual(gain * tau_hp / (truth[0] * truth[1]), 1, delta=0.02)

    def test_flat_record_fails(self):
        with self.assertRaises(km.MeasureError):
            fit.fit_shaper([0.0] * 100, [0.0] * 100, STEP)


class CsaModel(unittest.TestCase):
    TABLE = {"dv_min": -0.05, "dv_step": 0.001, "current": [1e-10 * (math.exp((k * 0.001 - 0.05) / 0.03) - 1) for k in range(400)]}

    def test_charge_gain_of_one_hit(self):
        current = fit.hit_current(160e-18, STEP, 800, 100e-12, 1.8e-9)
        self.assertAlmostEqual(sum(current) * STEP / 160e-18, 1, places=3)
        csa = {"gain": 1.6e14, "f0": 200e6, "q": 0.5}
        gate = {"v_gate": 0.05, "tau": 500e-9, "knee": 0.05}
        v = fit.csa_response(current, STEP, csa, self.TABLE, gate)
        # 160 aC x 1.6e14 V/C = 25.6 mV, less a little discharge
        self.assertAlmostEqual(max(v) / 0.0256, 1, delta=0.01)

    def test_fit_recovers_gain_and_loop(self):
        current = fit.hit_current(160e-18, STEP, 480, 100e-12, 1.8e-9)
        gate = {"v_gate": 0.05, "tau": 500e-9, "knee": 0.05}
        truth = {"gain": 1.5e14, "f0": 180e6, "q": 0.45}
        measured = fit.csa_response(current, STEP, truth, self.TABLE, gate)
        found, error = fit.fit_csa(current, measured, STEP, self.TABLE, gate, 1.4e14)
        self.assertLess(error, 1e-3)
        self.assertAlmostEqual(found["gain"] / truth["gain"], 1, delta=0.01)

    def test_response_reads_rf_current(self):
        # csa_response inlines rf_current for speed: the record must equal the loop that calls it,
        # over a record that reaches both ends of the table and its inside
        def reference(current, csa, table, gate_model):
            w0 = 2 * math.pi * csa["f0"]
            a = 2 / (STEP * w0 * csa["q"])
            b = (2 / (STEP * w0)) ** 2
            rate = STEP * gate_model["knee"] / gate_model["tau"]
            dv_max = table["dv_min"] + (len(table["current"]) - 1) * table["dv_step"]
            charge = i_before = target = target_before = v = v_before = gate = 0.0
            out = []
            for i in current:
                g = gate + rate * math.sinh((v - gate) / gate_model["knee"])
                charge += 0.5 * (i + i_before) * STEP - fit.rf_current(table, v) * math.exp(-(v - gate) / gate_model["v_gate"]) * STEP
                t = csa["gain"] * charge
                new = (t + 2 * target + target_before - (2 - 2 * b) * v - (1 - a + b) * v_before) / (1 + a + b)
                new = min(max(new, table["dv_min"]), dv_max)
                i_before, target_before, target, gate, v_before, v = i, target, t, g, v, new
                out.append(new)
            return out
        hit = fit.hit_current(160e-18, STEP, 800, 100e-12, 1.8e-9)
        current = [40 * i for i in hit] + [-20 * i for i in hit] + [3 * i for i in hit]
        csa = {"gain": 1.6e14, "f0": 200e6, "q": 0.5}
        gate = {"v_gate": 0.05, "tau": 200e-9, "knee": 0.05}
        got = fit.csa_response(current, STEP, csa, self.TABLE, gate)
        self.assertEqual(got, reference(current, csa, self.TABLE, gate))
        dv_max = self.TABLE["dv_min"] + (len(self.TABLE["current"]) - 1) * self.TABLE["dv_step"]
        self.assertEqual(max(got), dv_max)
        self.assertEqual(min(got), self.TABLE["dv_min"])

    def test_rf_current_ends(self):
        self.assertEqual(fit.rf_current(self.TABLE, -1.0), self.TABLE["current"][0])
        self.assertEqual(fit.rf_current(self.TABLE, 5.0), self.TABLE["current"][-1])


class RfTable(unittest.TestCase):
    def write(self, folder, name, rows):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" i-sweep v(xch.csa_out)\n")
            for i, v in rows:
                handle.write(f" {i:.6e} {v:.9e}\n")

    def test_grid_from_a_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            law = lambda i: 0.40 + 0.03 * math.asinh(i / 0.2e-9)  # noqa: E731
            self.write(folder, "rf_iv_reverse.dat", [(-0.3e-9 + k * 5e-12, law(-0.3e-9 + k * 5e-12)) for k in range(61)])
            self.write(folder, "rf_iv_low.dat", [(-2e-9 + k * 0.1e-9, law(-2e-9 + k * 0.1e-9)) for k in range(421)])
            self.write(folder, "rf_iv_high.dat", [(40e-9 + k * 20e-9, law(40e-9 + k * 20e-9)) for k in range(99)])
            table = mb.rf_table(folder)
            self.assertAlmostEqual(table["rest"], 0.40)
            self.assertGreaterEqual(table["dv_min"], -0.05)
            # the table gives back the law's current at 60 mV above rest
            i_60 = 0.2e-9 * math.sinh(0.06 / 0.03)
            self.assertAlmostEqual(fit.rf_current(table, 0.06) / i_60, 1, delta=0.01)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(km.MeasureError):
                mb.rf_table(folder)


if __name__ == "__main__":
    unittest.main()
