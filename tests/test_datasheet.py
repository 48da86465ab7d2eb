"""Tests of the datasheet's table"""

import json
import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import datasheet  # noqa: E402


class Sigma(unittest.TestCase):
    def test_known_answer(self):
        print("datasheet: sigma of 1, 2, 3, 4 is 1.291")
        self.assertAlmostEqual(datasheet.sigma([1.0, 2.0, 3.0, 4.0]), 1.2910, places=4)

    def test_doubled_values_double_it(self):
        self.assertAlmostEqual(datasheet.sigma([2.0, 4.0, 6.0, 8.0]), 2 * datasheet.sigma([1.0, 2.0, 3.0, 4.0]))

    def test_one_sample_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.sigma([1.0])


class Margin(unittest.TestCase):
    def test_worst_of_a_maximum_in_both_orders(self):
        print("datasheet: margin of 1 and 2.5 against at most 3")
        row = {"max": 3.0}
        self.assertAlmostEqual(datasheet.margin(row, [1.0, 2.5]), 1 / 6)
        self.assertAlmostEqual(datasheet.margin(row, [2.5, 1.0]), 1 / 6)

    def test_worst_of_a_band_in_both_orders(self):
        row = {"min": 0.84, "max": 1.14}
        self.assertAlmostEqual(datasheet.margin(row, [0.9, 1.1]), 0.04 / 1.14)
        self.assertAlmostEqual(datasheet.margin(row, [1.1, 0.9]), 0.04 / 1.14)

    def test_a_missed_limit_is_negative(self):
        self.assertLess(datasheet.margin({"max": 0.01}, [0.0456]), 0)
        self.assertLess(datasheet.margin({"min": 50.0}, [49.0]), 0)


class Conditions(unittest.TestCase):
    def test_supply_and_temperature(self):
        self.assertEqual(datasheet.conditions({"at": {"vdd": 1.08, "temp": 85}}), " (at 1.08 V, 85 C)")

    def test_temperature_alone(self):
        self.assertEqual(datasheet.conditions({"at": {"temp": -40}}), " (at -40 C)")

    def test_no_conditions(self):
        self.assertEqual(datasheet.conditions({"name": "ota_gain"}), "")


class Logs(unittest.TestCase):
    def test_reads_figures_and_skips_other_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text("loop: 50 mV tone\nslope_ratio = 0.977\ngarbled = x1\nslope_ratio = -1.5e-3\n")
            self.assertEqual(datasheet.figures(log), {"slope_ratio": -1.5e-3})

    def test_missing_report_fails(self):
        print("datasheet: a run folder with no report must fail")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.table(pathlib.Path(folder))

    def test_sample_without_its_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder)
            sample = run / "spec" / "offset" / "tt_sample_1"
            sample.mkdir(parents=True)
            (sample / "command.log").write_text("cpu_s = 100\n")
            (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.sample_values(run, "offset", "offset_mv")


if __name__ == "__main__":
    unittest.main()
