"""Tests of the model's measurements and of the model itself"""

import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model_measure as mm  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def two_tones(count, bin_one, amp_one, bin_two, amp_two):
    n = np.arange(count)
    return (amp_one * np.sin(2 * math.pi * bin_one * n / count)
            + amp_two * np.sin(2 * math.pi * bin_two * n / count + 0.3))


class Sndr(unittest.TestCase):
    def test_tone_and_spur_of_known_ratio(self):
        print("sndr: tone at bin 17 and a spur 60 dB below it at bin 51")
        samples = two_tones(16384, 17, 0.5, 51, 0.0005)
        self.assertAlmostEqual(mm.sndr_db(samples, 17, 81), 60.0, places=2)

    def test_tone_in_white_noise(self):
        print("sndr: tone in white noise of known power over the band")
        rng = np.random.default_rng(5)
        count = 16384
        sigma = 1e-3
        samples = two_tones(count, 23, 0.5, 23, 0.0) + sigma * rng.standard_normal(count)
        # the window's noise bandwidth is 2.0 bins; the band holds bins 5 to 81 less the tone's lobe
        expected = 10 * math.log10(0.125 / (sigma ** 2 * (81 - 4 - 9) / (count / 2)))
        self.assertAlmostEqual(mm.sndr_db(samples, 23, 81), expected, delta=0.6)

    def test_factor_of_two(self):
        print("sndr: twice the spur is 6 dB less, twice both is the same")
        base = mm.sndr_db(two_tones(8192, 11, 0.5, 33, 0.001), 11, 40)
        self.assertAlmostEqual(mm.sndr_db(two_tones(8192, 11, 0.5, 33, 0.002), 11, 40), base - 20 * math.log10(2),
                               places=2)
        self.assertAlmostEqual(mm.sndr_db(two_tones(8192, 11, 1.0, 33, 0.002), 11, 40), base, places=6)

    def test_spur_outside_the_band_is_left_out(self):
        floor = 1e-6 * np.random.default_rng(3).standard_normal(8192)
        inside = mm.sndr_db(two_tones(8192, 11, 0.5, 33, 0.001) + floor, 11, 40)
        outside = mm.sndr_db(two_tones(8192, 11, 0.5, 60, 0.001) + floor, 11, 40)
        self.assertGreater(outside, inside + 20)

    def test_garbled_input_fails(self):
        samples = two_tones(4096, 11, 0.5, 33, 0.001)
        samples[100] = float("nan")
        with self.assertRaises(measure.MeasureError):
            mm.sndr_db(samples, 11, 40)
        with self.assertRaises(measure.MeasureError):
            mm.sndr_db(two_tones(4096, 3, 0.5, 33, 0.001), 3, 40)
        with self.assertRaises(measure.MeasureError):
            mm.sndr_db([0.0] * 10, 11, 40)


class WorstAndBest(unittest.TestCase):
    def test_unequal_values_in_both_orders(self):
        print("worst and best: two unequal figures in both orders")
        self.assertEqual(mm.worst([50.0, 60.0]), 50.0)
        self.assertEqual(mm.worst([60.0, 50.0]), 50.0)
        self.assertEqual(mm.best([50.0, 60.0]), 60.0)
        self.assertEqual(mm.best([60.0, 50.0]), 60.0)
        self.assertEqual(mm.worst([-3.0, 2.0]), -3.0)

    def test_missing_or_garbled_figures_fail(self):
        for values in ([], [50.0, float("nan")], [float("inf")]):
            with self.assertRaises(measure.MeasureError):
                mm.worst(values)
            with self.assertRaises(measure.MeasureError):
                mm.best(values)


class GainError(unittest.TestCase):
    def test_factor_of_two_and_swapped_sign(self):
        print("gain error: model twice the transistors, and of the other sign")
        self.assertAlmostEqual(mm.gain_error_pct(1.6, 0.8), 100.0)
        self.assertAlmostEqual(mm.gain_error_pct(0.4, 0.8), 50.0)
        self.assertAlmostEqual(mm.gain_error_pct(-0.8, 0.8), 200.0)
        self.assertAlmostEqual(mm.gain_error_pct(0.82, 0.80), 2.5)
        self.assertAlmostEqual(mm.gain_error_pct(0.78, 0.80), 2.5)

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            mm.gain_error_pct(0.8, 0.0)
        with self.assertRaises(measure.MeasureError):
            mm.gain_error_pct(float("nan"), 0.8)


class Figures(unittest.TestCase):
    LOG = "ngspice run\nthr0_mv = -139.4\nthr1_mv = 0.12\nother = 3\n"

    def test_reads_named_figures(self):
        figures = mm.deck_figures(self.LOG, ["thr0_mv", "thr1_mv"])
        self.assertEqual(figures, {"thr0_mv": -139.4, "thr1_mv": 0.12})

    def test_missing_garbled_or_failed_figures_fail(self):
        print("deck figures: missing, garbled, sentinel, twice, error line")
        cases = [self.LOG + "", self.LOG.replace("-139.4", "abc"), self.LOG.replace("-139.4", "1e9"),
                 self.LOG + "thr0_mv = -139.4\n", self.LOG + "Error: measure  tflip  when(WHEN) : out of interval\n",
                 self.LOG.replace("0.12", "nan")]
        names = [["thr0_mv", "thr2_mv"], ["thr0_mv"], ["thr0_mv"], ["thr0_mv"], ["thr0_mv"], ["thr1_mv"]]
        for text, wanted in zip(cases, names):
            with self.assertRaises(measure.MeasureError):
                mm.deck_figures(text, wanted)


class Parameters(unittest.TestCase):
    def test_cubic_fit_recovers_known_terms(self):
        amplitudes = [0.0, 0.0625, 0.125]
        values = [0.5 + 96 * a - 120 * a ** 3 for a in amplitudes]
        c1, c3 = mm.cubic_fit(amplitudes, values, offset=0.5)
        self.assertAlmostEqual(c1, 96.0, places=6)
        self.assertAlmostEqual(c3, -120.0, places=4)

    def test_cubic_fit_fails_on_swapped_sign_and_short_sweep(self):
        with self.assertRaises(measure.MeasureError):
            mm.cubic_fit([0.0625, 0.125], [-6.0, -12.0])
        with self.assertRaises(measure.MeasureError):
            mm.cubic_fit([0.0, 0.125], [0.0, 12.0])
        with self.assertRaises(measure.MeasureError):
            mm.cubic_fit([0.0625, 0.125], [6.0])

    def test_limiter_transfer_at_small_amplitude(self):
        print("limiters: mean of both bridges is (4/pi) a at small a")
        ratio = 0.1 / 0.9
        small = mm.limiter_transfer([1e-4], 0.9, 0.1, 0.5)[0]
        self.assertAlmostEqual(small, 4 / math.pi * ratio * 1e-4 / 0.5, places=10)
        self.assertAlmostEqual(mm.limiter_transfer([2e-4], 0.9, 0.1, 0.5)[0], 2 * small, places=9)

    def test_mixer_calibration_of_ideal_limiters(self):
        amplitudes = [0.0, 0.0625, 0.125]
        currents = 340.0 * mm.limiter_transfer(amplitudes, 0.891, 0.109, 0.5)
        bridge, cubic, _, _ = mm.mixer_calibration(amplitudes, currents, 0.0, 0.891, 0.109, 0.5)
        self.assertAlmostEqual(bridge, 340.0, places=6)
        self.assertAlmostEqual(cubic, 0.0, places=6)
        bridge, _, _, _ = mm.mixer_calibration(amplitudes, 2 * currents, 0.0, 0.891, 0.109, 0.5)
        self.assertAlmostEqual(bridge, 680.0, places=6)

    def test_unit_currents_unequal_units(self):
        print("DAC units: three unequal units and an offset from six patterns")
        patterns = [(1, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0)]
        units = [4.0, 4.2, 3.9]
        currents = [0.01 + sum((1 - 2 * bit) * unit for bit, unit in zip(pattern, units)) for pattern in patterns]
        offset, found = mm.unit_currents(patterns, currents)
        self.assertAlmostEqual(offset, 0.01, places=9)
        for expected, value in zip(units, found):
            self.assertAlmostEqual(value, expected, places=9)

    def test_unit_currents_fail_on_swapped_sign_or_short_patterns(self):
        patterns = [(1, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0)]
        currents = [-sum((1 - 2 * bit) * 4.0 for bit in pattern) for pattern in patterns]
        with self.assertRaises(measure.MeasureError):
            mm.unit_currents(patterns, currents)
        with self.assertRaises(measure.MeasureError):
            mm.unit_currents(patterns[:3], currents[:3])
        with self.assertRaises(measure.MeasureError):
            mm.unit_currents([(1, 1, 0), (1, 1, 0), (1, 1, 0), (1, 1, 0)], [1.0, 1.0, 1.0, 1.0])

    def test_comparator_timing(self):
        print("comparator timing: rise from the chopped falling output, fall from the held clock")
        self.assertEqual(mm.comparator_timing(2.44, 2.43, 2.40, 2.04, False), (2.43, 2.04))
        rise, fall = mm.comparator_timing(2.44, 2.43, 2.05, 2.40, True)
        self.assertAlmostEqual(rise, 2.43)
        self.assertAlmostEqual(fall, 2.04)
        with self.assertRaises(measure.MeasureError):
            mm.comparator_timing(2.44, -1.0, 2.40, 2.04, False)

    def test_codes_in_full_scale(self):
        self.assertEqual(list(mm.codes_fs([0, 1, 2, 3])), [-1.0, -1 / 3, 1 / 3, 1.0])
        for codes in ([], [0, 4], [1.5], [-1]):
            with self.assertRaises(measure.MeasureError):
                mm.codes_fs(codes)


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
class RealNumberModel(unittest.TestCase):
    """The SystemVerilog model against its own equations."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.binary = os.path.join(cls.folder, "ottava")
        subprocess.run(["iverilog", "-g2012", "-o", cls.binary, str(ROOT / "model" / "ottava.sv"),
                        str(ROOT / "rtl" / "dwa_pointer.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    DESIGN = {"period": 40, "clk_delay": 5, "clk_high": 20, "decide": 1, "dac_delay": 1, "lo_amp": 0.5,
              "lo_weight": 0.891, "rf_weight": 0.109, "cubic": 0, "rise_a": 1, "fall_a": 1.2, "post_a": 0,
              "rise_b": 1, "fall_b": 1.2, "post_b": 0, "chop": 1, "i_mix": 314, "unit0": 4, "unit1": 4,
              "unit2": 4, "c_diff": 1.6, "ota_gain": 1000, "cvg_ratio": 0.625, "thr0": -0.133, "thr1": 0,
              "thr2": 0.133, "band_hz": 125e3, "cmp_noise": 0, "bridge_noise": 0, "ota_noise": 0,
              "amplitude": 0, "tone_hz": 0, "tone_phase": 0, "codes": 2000, "settle": 200, "seed": 1}

    def run_model(self, leave_out=None, **changes):
        record = os.path.join(self.folder, "record.txt")
        if os.path.exists(record):
            os.remove(record)
        values = dict(self.DESIGN, **changes)
        arguments = [f"+{key}={value}" for key, value in values.items() if key != leave_out]
        result = subprocess.run(["vvp", "-n", self.binary, f"+record={record}"] + arguments,
                                capture_output=True, text=True)
        return result, record

    def mean(self, amplitude):
        result, record = self.run_model(amplitude=amplitude)
        self.assertEqual(result.returncode, 0)
        codes = np.loadtxt(record)
        self.assertEqual(codes.size, 2000)
        return float(np.mean(mm.codes_fs(codes)))

    def test_conversion_follows_the_equation(self):
        print("model: mean code at 100 mV and at its negative against (4/pi) a I_mix / (3 I_u)")
        expected = 4 / math.pi * 0.109 * 0.1 / (0.891 * 0.5) * 314.0 / 12.0
        self.assertAlmostEqual(self.mean(0.1), expected, delta=0.01)
        self.assertAlmostEqual(self.mean(-0.1), -expected, delta=0.01)
        self.assertAlmostEqual(self.mean(0.05) * 2, expected, delta=0.02)

    def test_missing_record_or_parameter_fails(self):
        print("model: a missing record or parameter stops the run")
        result = subprocess.run(["vvp", "-n", self.binary, "+codes=10"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex((result.stdout + result.stderr).lower(), "fatal")
        result, record = self.run_model(leave_out="cmp_noise")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cmp_noise", result.stdout + result.stderr)
        self.assertFalse(os.path.exists(record) and os.path.getsize(record) > 0)

    def test_chop_removes_the_rise_and_fall_asymmetry(self):
        print("model: 0.2 ns of rise and fall asymmetry in comparator A moves the mean only without the chop")
        means = []
        for chop in (1, 0):
            result, record = self.run_model(chop=chop, fall_a=1.2, fall_b=1.0)
            self.assertEqual(result.returncode, 0)
            means.append(float(np.mean(mm.codes_fs(np.loadtxt(record)))))
        self.assertAlmostEqual(means[0], 0.0, delta=0.002)
        # A's high time grows by 0.2 ns: 314 uA x 2 x 0.2 ns / 40 ns against 12 uA
        self.assertAlmostEqual(means[1], 314 * 2 * 0.2 / 40 / 12, delta=0.01)


if __name__ == "__main__":
    unittest.main()
