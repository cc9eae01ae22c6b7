import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_plots as dp  # noqa: E402

NS = 1e-9
THRESHOLD_HEADER = "corner,threshold_mv,frames,errors_toward,errors_away,upper95_toward_ppm,upper95_away_ppm"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def pulse_file(path, base_a=0.70, base_b=0.65, peak_a=0.24, peak_b=0.06, t_hit=21 * NS):
    """A wrdata-like pulse.dat: flat baselines, then CR-RC pulses of the given depth."""
    tau = 2 * NS
    lines = [" time v(xa.sh_out) v(xb.sh_out) v(thmark)"]
    for k in range(0, 801):
        t = 0.1 * NS * k
        s = (t - t_hit) / tau
        shape = s * math.exp(1 - s) if s > 0 else 0.0
        lines.append(f" {t:.9e} {base_a - peak_a * shape:.9e} {base_b - peak_b * shape:.9e} {t_hit / NS:.6e}")
    return write(path, "\n".join(lines) + "\n")


def sweep_rows():
    return ["tt,60,1000000,0,12,3,20.5", "tt,90,1000000,2,0,6.3,3",
            "ss_hot,60,2000000,1,30,2.4,21.7", "ss_hot,90,2000000,0,1,1.5,2.4"]


class PulseTraces(unittest.TestCase):
    def test_baseline_subtracted_per_range(self):
        with tempfile.TemporaryDirectory() as folder:
            traces = dp.pulse_traces(pulse_file(os.path.join(folder, "pulse.dat")))
        for side, peak in (("a", 240.0), ("b", 60.0)):
            t, v = traces[side]
            self.assertAlmostEqual(t[0], -21.0, places=6)
            self.assertAlmostEqual(v[0], 0.0, places=6)
            self.assertAlmostEqual(min(v), -peak, places=3)
            self.assertAlmostEqual(t[v.index(min(v))], 2.0, places=6)

    def test_wrong_sign_and_missing_file_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pulse_file(os.path.join(folder, "pulse.dat"), peak_a=-0.2)
            with self.assertRaisesRegex(dp.PlotError, "pulse.dat.*wrong sign"):
                dp.pulse_traces(path)
            with self.assertRaisesRegex(dp.PlotError, "no such data file"):
                dp.pulse_traces(os.path.join(folder, "none", "pulse.dat"))


class Views(unittest.TestCase):
    def test_view_must_match_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "cells.spice"), "* kabrel_csa, extracted by Magic\n.subckt kabrel_csa A\n")
            self.assertEqual(dp.check_view(folder, "extracted"), ["kabrel_csa"])
            with self.assertRaisesRegex(dp.PlotError, "schematic view"):
                dp.check_view(folder, "schematic")


class Noise(unittest.TestCase):
    def test_flat_density_and_a_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(os.path.join(folder, "noise_spec.dat"),
                         " frequency onoise_spectrum\n 1e3 1e-7\n 1e9 1e-7\n")
            f, density, rms = dp.noise_spectrum(path)
            self.assertAlmostEqual(rms, 1e-7 * math.sqrt(1e9 - 1e3), delta=1e-12)
            write(path, " frequency onoise_spectrum\n 1e3 1e-7\n 1e9 0\n")
            with self.assertRaisesRegex(dp.PlotError, "not positive"):
                dp.noise_spectrum(path)


class Offset(unittest.TestCase):
    def test_groups_in_rising_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            for temp, values in (("85", (1.0, 2.0, 3.0)), ("0", (-1.0, 0.0, 1.0, 2.0))):
                for k, value in enumerate(values, start=1):
                    write(os.path.join(folder, "spec", "offset", f"tt_temp_{temp}_vdd_1.08_sample_{k}", "post.log"),
                          f"offset_mv = {value}\n")
            groups = dp.offset_samples(folder)
        self.assertEqual([label for label, _, _ in groups], ["tt, 0 C, 1.08 V", "tt, 85 C, 1.08 V"])
        self.assertAlmostEqual(groups[1][2]["mean"], 2.0)
        self.assertAlmostEqual(groups[1][2]["sigma"], 1.0)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(dp.PlotError, "no offset runs"):
                dp.offset_samples(folder)


class Csv(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "threshold.csv")

    def tearDown(self):
        self.folder.cleanup()

    def sweep(self, rows, header=THRESHOLD_HEADER):
        write(self.path, "\n".join([header] + rows) + "\n")
        return dp.sweep(self.path, "threshold_mv")

    def test_both_orders_of_corners(self):
        forward = self.sweep(sweep_rows())
        backward = self.sweep(list(reversed(sweep_rows())))
        self.assertEqual(forward, backward)
        self.assertEqual(list(forward), ["tt", "ss_hot"])
        self.assertEqual([p["x"] for p in forward["tt"]], [60.0, 90.0])
        self.assertEqual(forward["ss_hot"][1]["errors_toward"], 0)

    def test_garbled_sweeps_fail(self):
        cases = {
            "header": (sweep_rows(), THRESHOLD_HEADER.replace("frames", "runs")),
            "not a number": (["tt,60,1000000,0,1,3,x"], THRESHOLD_HEADER),
            "fields, expected 7": (["tt,60,1000000,0,1,3"], THRESHOLD_HEADER),
            "unknown corner": (["typ,60,1000000,0,1,3,4.7"], THRESHOLD_HEADER),
            "given twice": (["tt,60,1000000,0,1,3,4.7", "tt,60,1000000,0,1,3,4.7"], THRESHOLD_HEADER),
            "not above the observed rate": (["tt,60,1000000,5,1,4,4.7"], THRESHOLD_HEADER),
            "whole count": (["tt,60,1000000,0.5,1,3,4.7"], THRESHOLD_HEADER),
            "no data rows": ([], THRESHOLD_HEADER),
        }
        for message, (rows, header) in cases.items():
            with self.subTest(message), self.assertRaisesRegex(dp.PlotError, message):
                self.sweep(rows, header)

    def test_model_pulse(self):
        write(self.path, "time_ns,transistor_mv,model_mv\n0,0,0\n1,-200,-195\n2,-20,-22\n")
        self.assertEqual(dp.model_pulse(self.path), ([0.0, 1.0, 2.0], [0.0, -200.0, -20.0], [0.0, -195.0, -22.0]))
        write(self.path, "time_ns,transistor_mv,model_mv\n0,0,0\n2,-200,-195\n1,-20,-22\n")
        with self.assertRaisesRegex(dp.PlotError, "does not rise"):
            dp.model_pulse(self.path)
        with self.assertRaisesRegex(dp.PlotError, "no such file"):
            dp.model_pulse(self.path + ".none")


class ErrorRow(unittest.TestCase):
    def test_row_from_limits(self):
        self.assertGreater(dp.error_row(dp.LIMITS), 0)
        with tempfile.TemporaryDirectory() as folder:
            path = write(os.path.join(folder, "limits.toml"),
                         '[[spec]]\nname = "error_rate"\nfigure = "model.error_ppm"\nmax = 10\nunit = "%"\n')
            with self.assertRaisesRegex(dp.PlotError, "max in ppm"):
                dp.error_row(path)


class CommandLine(unittest.TestCase):
    def test_missing_inputs_exit_nonzero_and_draw_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            doc = os.path.join(folder, "doc")
            os.makedirs(doc)
            run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "datasheet_plots.py"),
                                  "--build", folder, "--doc", doc, "--only", "pulse_corners", "error_vs_charge"],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)
            self.assertIn("pulse.dat: no such data file", run.stderr)
            self.assertIn("charge.csv: no such file", run.stderr)
            self.assertEqual(os.listdir(doc), [])


if __name__ == "__main__":
    unittest.main()
