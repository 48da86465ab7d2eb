"""Tests of the loop measurements"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def clock(period, cycles, delay=0.0, points=200):
    time = np.linspace(0, period * cycles, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < 0.5, 1.2, 0.0)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_edges_of_a_known_clock(self):
        print("crossings: 40 ns clock, high first half")
        time, value = clock(40e-9, 4, delay=5e-9)
        rising = measure.crossings(time, value, 0.6, rising=True)
        falling = measure.crossings(time, value, 0.6, rising=False)
        self.assertTrue(np.allclose(rising[:3], [5e-9, 45e-9, 85e-9], atol=0.3e-9))
        self.assertTrue(np.allclose(falling[:3], [25e-9, 65e-9, 105e-9], atol=0.3e-9))

    def test_interpolates_between_points(self):
        time = np.array([0.0, 1.0, 2.0])
        value = np.array([0.0, 0.0, 1.0])
        self.assertAlmostEqual(measure.crossings(time, value, 0.25)[0], 1.25)

    def test_unequal_arrays_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5)


class Codes(unittest.TestCase):
    def test_codes_and_mean(self):
        print("codes: three bits sampled at known instants")
        time = np.linspace(0, 4, 401)
        bits = [np.where(time < 1, 0.0, 1.2), np.where(time < 2, 0.0, 1.2), np.where(time < 3, 0.0, 1.2)]
        codes = measure.codes_at(time, bits, [0.5, 1.5, 2.5, 3.5], 0.6)
        self.assertEqual(list(codes), [0, 1, 2, 3])
        self.assertAlmostEqual(measure.mean_fs(codes), 0.0)
        self.assertAlmostEqual(measure.mean_fs([3, 3, 3]), 1.0)
        self.assertAlmostEqual(measure.mean_fs([0, 0]), -1.0)
        self.assertAlmostEqual(measure.mean_fs([2, 2, 1, 2]), (2 * 1.75 - 3) / 3)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean_fs([0, 4])
        with self.assertRaises(measure.MeasureError):
            measure.mean_fs([])

    def test_window_skips_settling_and_fails_short(self):
        codes = list(range(4)) * 50
        self.assertEqual(list(measure.window(codes, 32, 128)[:4]), [0, 1, 2, 3])
        self.assertEqual(len(measure.window(codes, 32, 128)), 128)
        with self.assertRaises(measure.MeasureError):
            measure.window(codes[:159], 32, 128)

    def test_sample_outside_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])

    def test_settle_cycle(self):
        self.assertEqual(measure.settle_cycle([3, 3, 0, 2, 1]), 3)
        self.assertEqual(measure.settle_cycle([0, 3, 3]), -1)


class Slope(unittest.TestCase):
    def test_design_slope_is_one(self):
        print("slope: y = A / 125 mV gives 1, swapped tones give -1")
        self.assertAlmostEqual(measure.slope_ratio(0.4, 0.8, 0.05, 0.1, 0.125), 1.0)
        self.assertAlmostEqual(measure.slope_ratio(0.8, 0.4, 0.05, 0.1, 0.125), -1.0)
        self.assertAlmostEqual(measure.slope_ratio(0.4, 0.6, 0.05, 0.1, 0.125), 0.5)

    def test_equal_amplitudes_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.slope_ratio(0.1, 0.2, 0.05, 0.05, 0.125)

    def test_monotonic(self):
        self.assertEqual(measure.monotonic([-0.01, 0.4, 0.8]), 1)
        self.assertEqual(measure.monotonic([0.8, 0.4, -0.01]), 0)
        self.assertEqual(measure.monotonic([0.0, 0.4, 0.4]), 0)
        with self.assertRaises(measure.MeasureError):
            measure.monotonic([0.3])


class Delay(unittest.TestCase):
    def test_worst_delay_either_order(self):
        print("delay: worst of unequal delays, both orders")
        sampling = [0.0, 40e-9, 80e-9]
        self.assertAlmostEqual(measure.worst_delay(sampling, [21e-9, 63e-9]), 23e-9)
        self.assertAlmostEqual(measure.worst_delay(sampling, [23e-9, 61e-9]), 23e-9)
        self.assertAlmostEqual(measure.worst_delay(sampling[::-1], [61e-9, 23e-9]), 23e-9)

    def test_delay_is_from_the_edge_before(self):
        self.assertAlmostEqual(measure.worst_delay([0.0, 40e-9], [41e-9]), 1e-9)

    def test_no_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_delay([], [1e-9])
        with self.assertRaises(measure.MeasureError):
            measure.worst_delay([5e-9], [1e-9])


class Offset(unittest.TestCase):
    def test_correction_sign_and_size(self):
        print("offset: integrator rise of one code step over 100 cycles")
        self.assertAlmostEqual(measure.corrected_mean(0.1, 0.0, 0.2, 100, 0.2), 0.1 + 2 / 300)
        self.assertAlmostEqual(measure.corrected_mean(0.1, 0.2, 0.0, 100, 0.2), 0.1 - 2 / 300)
        self.assertAlmostEqual(measure.corrected_mean(0.1, 0.05, 0.05, 100, 0.2), 0.1)

    def test_bad_arguments_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.corrected_mean(0.0, 0.0, 0.1, 0, 0.2)


class CodeStep(unittest.TestCase):
    def test_step_of_a_known_integrator(self):
        print("code step: 0.2 V a code, input worth 1.6 codes")
        codes = np.array([1, 2, 2, 1, 2, 1, 1, 2, 3, 0])
        dv = 0.2 * (1.6 - codes)
        step, residual = measure.code_step_fit(dv, codes)
        self.assertAlmostEqual(step, 0.2)
        self.assertAlmostEqual(residual, 0.0)
        self.assertAlmostEqual(measure.code_step_fit(2 * dv, codes)[0], 0.4)

    def test_corrected_mean_with_the_fitted_step(self):
        codes = np.array([1, 2] * 12)
        states = np.concatenate(([0.01], 0.01 + np.cumsum(0.2 * (1.55 - codes))))
        step, _ = measure.code_step_fit(np.diff(states), codes)
        mean = measure.mean_fs(codes)
        corrected = measure.corrected_mean(mean, states[0], states[-1], codes.size, step)
        self.assertAlmostEqual(corrected, (2 * 1.55 - 3) / 3)

    def test_swapped_sign_one_code_and_short_input_fail(self):
        codes = np.array([1, 2, 1, 2])
        with self.assertRaises(measure.MeasureError):
            measure.code_step_fit(0.2 * (codes - 1.5), codes)
        with self.assertRaises(measure.MeasureError):
            measure.code_step_fit([0.1, 0.1, 0.1], [2, 2, 2])
        with self.assertRaises(measure.MeasureError):
            measure.code_step_fit([0.1, 0.1], [1, 2])
        with self.assertRaises(measure.MeasureError):
            measure.code_step_fit([0.1, 0.1, 0.2], [1, 2])

    def test_dac_lag_is_the_median_after_each_register_edge(self):
        register = np.array([0.0, 40e-9, 80e-9])
        switching = [1.2e-9, 41.3e-9, 81.1e-9, 35e-9 + 40e-9]
        self.assertAlmostEqual(measure.dac_lag(register, switching, 40e-9), 1.25e-9)
        with self.assertRaises(measure.MeasureError):
            measure.dac_lag(register, [-1e-9], 40e-9)


class Compression(unittest.TestCase):
    def test_known_cubic_and_its_sign(self):
        print("compression: y = 0.02 + 1.1 u - 0.05 u^3, and an expanding curve")
        def curve(u, c):
            return 0.02 + 1.1 * u - c * u ** 3
        self.assertAlmostEqual(measure.compression(curve(0, 0.05), curve(0.4, 0.05), curve(0.8, 0.05), 0.4, 0.8), 0.05)
        self.assertAlmostEqual(measure.compression(curve(0, -0.01), curve(0.4, -0.01), curve(0.8, -0.01), 0.4, 0.8),
                               -0.01)
        self.assertAlmostEqual(measure.compression(0.0, 0.4, 0.8, 0.4, 0.8), 0.0)

    def test_bad_amplitudes_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.compression(0, 0.4, 0.8, 0.8, 0.4)
        with self.assertRaises(measure.MeasureError):
            measure.compression(0, 0.4, 0.8, 0.0, 0.8)


class CodeJumps(unittest.TestCase):
    def test_counts_jumps_of_two_levels_either_way(self):
        print("code jumps: 3 to 1 and 0 to 2 count, single steps do not")
        self.assertEqual(measure.code_jumps([1, 2, 1, 2, 2, 1]), 0)
        self.assertEqual(measure.code_jumps([3, 3, 1, 1, 3]), 2)
        self.assertEqual(measure.code_jumps([0, 2, 3, 0]), 2)
        with self.assertRaises(measure.MeasureError):
            measure.code_jumps([1])


class Average(unittest.TestCase):
    def test_average_of_a_ramp(self):
        time = np.linspace(0, 10, 101)
        self.assertAlmostEqual(measure.average(time, time, 2.0, 6.0), 4.0)

    def test_window_outside_fails(self):
        time = np.linspace(0, 10, 101)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, time, 5.0, 11.0)


class Noise(unittest.TestCase):
    def test_white_noise(self):
        print("noise: 1 nA per root hertz over 125 kHz")
        freq = np.geomspace(1, 1e7, 200)
        rms = measure.integrate_noise(freq, np.full(200, 1e-9), 10, 125e3)
        self.assertAlmostEqual(rms / (1e-9 * math.sqrt(125e3 - 10)), 1.0, places=3)

    def test_one_over_f(self):
        freq = np.geomspace(1, 1e6, 100)
        rms = measure.integrate_noise(freq, 1e-6 / np.sqrt(freq), 10, 1000)
        self.assertAlmostEqual(rms / (1e-6 * math.sqrt(math.log(100))), 1.0, places=3)

    def test_bad_band_fails(self):
        freq = np.geomspace(1, 1e3, 10)
        with self.assertRaises(measure.MeasureError):
            measure.integrate_noise(freq, np.ones(10), 10, 1e4)
        with self.assertRaises(measure.MeasureError):
            measure.integrate_noise(freq, -np.ones(10), 10, 100)


class Table(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
        table = measure.read_table(path, ["v(a)", "v(b)"])
        self.assertEqual(list(table["v(b)"]), [2.0, 4.0])

    def test_garbled_missing_and_empty_fail(self):
        print("table: garbled, missing column, empty and absent files fail")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time v(a)\n0 1\n1e-9 x\n"), ["v(a)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time v(a)\n0 1\n"), ["v(b)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(""), ["v(a)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time v(a)\n0 1\n1e-9 2 3\n"), ["v(a)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/table.txt", ["v(a)"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
