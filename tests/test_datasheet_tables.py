"""Tests of tools/datasheet_tables.py on synthetic run folders (tests/cases/datasheet/)."""

import datetime
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_tables as dt  # noqa: E402

STAMP = datetime.datetime(2026, 12, 23, 7, 0, tzinfo=datetime.timezone.utc).timestamp()
CELLS = {"extracted": "* The cells of bench pulse\n* kabrel_csa, extracted by Magic\n.subckt kabrel_csa\n"
                      ".ends\n* kabrel_disc\n.subckt kabrel_disc\n.ends\n",
         "schematic": "* The cells of bench pulse\n* kabrel_csa\n.subckt kabrel_csa\n.ends\n"
                      "* kabrel_disc\n.subckt kabrel_disc\n.ends\n"}


def copy(name, path, reverse=False):
    """A case file into the synthetic root; reverse puts its lines after the first in reverse order."""
    lines = open(os.path.join(CASES, name)).read().splitlines(keepends=True)
    if reverse:
        lines = lines[:1] + lines[:0:-1]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.writelines(lines)


def make_root(folder, reverse=False, corners=("tt", "ss_cold")):
    """A project root with the small configuration, both views of the pulse bench and the model
    bench at tt only. Every file gets the same time, so that the dates are known."""
    copy("kabrel.toml", os.path.join(folder, dt.CONFIG))
    for view, source in (("extracted", dt.EXTRACTED), ("schematic", dt.SCHEMATIC)):
        run = os.path.join(folder, source[0])
        copy(f"{view}_values.csv", os.path.join(run, "spec", "values.csv"), reverse)
        for corner in corners:
            case = os.path.join(run, "spec", "pulse", corner)
            copy("pulse_post.log", os.path.join(case, "post.log"), reverse)
            with open(os.path.join(case, "cells.spice"), "w") as handle:
                handle.write(CELLS[view])
    model = os.path.join(folder, dt.EXTRACTED[0], "spec", "model", "tt", "command.log")
    copy("model_command.log", model, reverse)
    for base, _, files in os.walk(folder):
        for name in files:
            os.utime(os.path.join(base, name), (STAMP, STAMP))


class DatasheetTablesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_table(self):
        make_root(self.folder)
        got = dt.Sheet(self.folder).bench_section("pulse")
        self.assertEqual(got, open(os.path.join(CASES, "pulse_table.md")).read().strip())

    def test_corners_in_both_orders(self):
        make_root(self.folder)
        first = dt.Sheet(self.folder).bench_section("pulse")
        other = tempfile.mkdtemp(prefix="datasheet_")
        try:
            make_root(other, reverse=True, corners=("ss_cold", "tt"))
            self.assertEqual(dt.Sheet(other).bench_section("pulse"), first)
        finally:
            shutil.rmtree(other)

    def test_model_not_run_yet(self):
        make_root(self.folder)
        text = dt.Sheet(self.folder).model_section()
        self.assertIn("| range-A peak, model against transistors (%), `peak_error_pct` | `model_peak` ≤ 5 "
                      "| model | 2.5 | not run yet |", text)
        shutil.rmtree(os.path.join(self.folder, dt.EXTRACTED[0], "spec", "model"))
        text = dt.Sheet(self.folder).model_section()
        self.assertNotIn("2.5", text)
        self.assertIn("| model | not run yet | not run yet |", text)

    def test_garbled_values_line_fails(self):
        make_root(self.folder)
        path = os.path.join(self.folder, dt.EXTRACTED[0], "spec", "values.csv")
        with open(path, "a") as handle:
            handle.write("peak_a,ff_hot,2O7.2,mV,schematic\n")
        with self.assertRaisesRegex(dt.DatasheetError, r"values\.csv:7: '2O7\.2' is not a number"):
            dt.Sheet(self.folder).bench_section("pulse")
        with open(path, "a") as handle:
            handle.write("peak_a,ff_hot\n")
        with self.assertRaisesRegex(dt.DatasheetError, r"values\.csv:7"):
            dt.read_values(path)

    def test_garbled_figure_line_fails(self):
        make_root(self.folder)
        path = os.path.join(self.folder, dt.EXTRACTED[0], "spec", "model", "tt", "command.log")
        text = open(path).read().replace("error_ppm = 3\n", "error_ppm = nan\n")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaisesRegex(dt.DatasheetError, r"command\.log:3: 'nan' is not a number"):
            dt.Sheet(self.folder).model_section()
        with open(path, "w") as handle:
            handle.write(text.replace("error_ppm = nan\n", "error_ppm = 3\nerror_ppm = 4\n"))
        with self.assertRaisesRegex(dt.DatasheetError, "command.log:4: error_ppm printed twice"):
            dt.Sheet(self.folder).model_section()

    def test_missing_figure_fails(self):
        make_root(self.folder)
        path = os.path.join(self.folder, dt.SCHEMATIC[0], "spec", "pulse", "tt", "post.log")
        text = open(path).read().replace("gain_b = 8.65683\n", "")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaisesRegex(dt.DatasheetError, "post.log: no gain_b"):
            dt.Sheet(self.folder).bench_section("pulse")

    def test_missing_folder_fails(self):
        make_root(self.folder)
        shutil.rmtree(os.path.join(self.folder, dt.SCHEMATIC[0]))
        with self.assertRaisesRegex(dt.DatasheetError,
                                    "no run folder build/views/schematic: run `signoff sim"):
            dt.Sheet(self.folder)

    def test_markers(self):
        text = f"head\n{dt.begin('pulse')}\nold\n{dt.end('pulse')}\ntail\n"
        self.assertEqual(dt.rewrite(text, {"pulse": "new"}),
                         f"head\n{dt.begin('pulse')}\nnew\n{dt.end('pulse')}\ntail\n")
        with self.assertRaisesRegex(dt.DatasheetError, "markers"):
            dt.rewrite("head\n", {"pulse": "new"})
        with self.assertRaisesRegex(dt.DatasheetError, "markers"):
            dt.rewrite(f"{dt.begin('pulse')}\nold\n", {"pulse": "new"})
        with self.assertRaisesRegex(dt.DatasheetError, "unknown generated section 'noise'"):
            dt.rewrite(text + f"{dt.begin('noise')}\n{dt.end('noise')}\n", {"pulse": "new"})

    def test_metered_channel(self):
        text = dt.metered_channel(os.path.join(ROOT, "ip", "kabrel_channel.spice"))
        self.assertIn("vm_kabrel_bias_su VDD_SU vdd_kabrel_bias_su 0", text)
        self.assertIn("vm_kabrel_csa VDD vdd_kabrel_csa 0", text)
        self.assertIn("vm_ref_kabrel_csa ib_csa ref_kabrel_csa 0", text)
        self.assertIn("xcsa IN csa_out csa_loop csa_loop RANGE ref_kabrel_csa vdd_kabrel_csa VSS kabrel_csa", text)
        self.assertEqual(text.count("\nvm_"), len(dt.METERS) + len(dt.CLIENTS))


if __name__ == "__main__":
    unittest.main()
