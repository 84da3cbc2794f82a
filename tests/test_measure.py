import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def square(period, duty=0.3, cycles=20, rise=0.05, points=40000):
    time = np.linspace(0, period * cycles, points)
    phase = (time / period) % 1.0
    signal = np.clip((phase - 0.1) / rise, 0, 1) * np.clip((0.1 + duty - phase) / rise + 1, 0, 1)
    return time, 1.8 * signal


class Edges(unittest.TestCase):
    def test_period_of_a_known_wave(self):
        time, signal = square(16e-9)
        edges = measure.crossings(time, signal, 0.9)
        self.assertAlmostEqual(measure.steady_period(edges) / 16e-9, 1.0, places=4)

    def test_falling_edges_are_not_counted(self):
        time, signal = square(16e-9, duty=0.5)
        rising = measure.crossings(time, signal, 0.9, rising=True)
        falling = measure.crossings(time, signal, 0.9, rising=False)
        self.assertEqual(rising.size, 20)
        self.assertTrue(np.all(falling - rising > 0.3 * 16e-9))

    def test_first_period_error_sign(self):
        edges = np.array([0.0, 18.0, 34.0, 50.0, 66.0, 82.0, 98.0, 114.0, 130.0])
        self.assertAlmostEqual(measure.first_period_error_pct(edges), 12.5)
        edges = np.array([0.0, 14.0, 30.0, 46.0, 62.0, 78.0, 94.0, 110.0, 126.0])
        self.assertAlmostEqual(measure.first_period_error_pct(edges), -12.5)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.steady_period([1.0, 2.0, 3.0])

    def test_transition_times_of_a_known_wave(self):
        # rise 5 % and fall 10 % of a 16 ns period, full swing, so 10 to 90 % takes 0.64 and 1.28 ns
        time = np.linspace(0, 320e-9, 64001)
        phase = (time / 16e-9) % 1.0
        signal = 1.8 * np.clip(np.minimum(phase / 0.05, (0.6 - phase) / 0.1), 0, 1)
        times = measure.transition_times(time, signal, 0.18, 1.62)
        rising = times[times < 1e-9]
        falling = times[times > 1e-9]
        self.assertEqual(rising.size + falling.size, times.size)
        self.assertTrue(np.allclose(rising, 0.64e-9, rtol=1e-3))
        self.assertTrue(np.allclose(falling, 1.28e-9, rtol=1e-3))
        self.assertGreaterEqual(rising.size, 19)
        self.assertGreaterEqual(falling.size, 19)

    def test_no_full_edge_fails(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(measure.MeasureError):
            measure.transition_times(time, 0.9 + 0.1 * np.sin(time * 1e9), 0.18, 1.62)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5)


class Fit(unittest.TestCase):
    temps = np.array([0, 20, 40, 60, 80, 100], dtype=float)

    def test_straight_line_has_no_error(self):
        inl, slope = measure.nonlinearity(self.temps, 0.7 + 0.002 * self.temps)
        self.assertAlmostEqual(slope, 0.002)
        self.assertLess(inl, 1e-9)

    def test_known_bow(self):
        ratio = 0.7 + 0.002 * self.temps + 2e-7 * (self.temps - 50) ** 2
        inl, slope = measure.nonlinearity(self.temps, ratio)
        residual = ratio - np.polyval(np.polyfit(self.temps, ratio, 1), self.temps)
        self.assertAlmostEqual(inl, np.max(np.abs(residual)) / 0.002, places=6)
        self.assertGreater(inl, 0.1)
        self.assertLess(inl, 0.5)

    def test_step_follows_count_and_slope(self):
        self.assertAlmostEqual(measure.fast_step(200, 0.0025), 2.0)
        self.assertAlmostEqual(measure.fast_step(100, 0.0025), 4.0)
        self.assertLess(measure.fast_step(200, -0.0025), 0)

    def test_garbled_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.nonlinearity([0, 50, 100], [0.7, float("nan"), 0.9])
        with self.assertRaises(measure.MeasureError):
            measure.nonlinearity([0, 100], [0.7, 0.9])


class Shift(unittest.TestCase):
    def test_known_shift(self):
        ratios = {1.62: (0.806, 0.81, 2.0), 1.8: (0.8, 0.804, 2.0), 1.98: (0.797, 0.801, 2.0)}
        shift, trips = measure.trip_shift(ratios, 1.8)
        self.assertAlmostEqual(trips[1.62], -3.0)
        self.assertAlmostEqual(trips[1.98], 1.5)
        self.assertAlmostEqual(shift, 4.5)

    def test_order_of_supplies_does_not_matter(self):
        forward = {1.62: (0.806, 0.81, 2.0), 1.8: (0.8, 0.804, 2.0), 1.98: (0.797, 0.801, 2.0)}
        backward = {1.62: (0.797, 0.801, 2.0), 1.8: (0.8, 0.804, 2.0), 1.98: (0.806, 0.81, 2.0)}
        self.assertAlmostEqual(measure.trip_shift(forward, 1.8)[0], measure.trip_shift(backward, 1.8)[0])

    def test_falling_ratio_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trip_shift({1.62: (0.8, 0.79, 2.0), 1.8: (0.8, 0.804, 2.0)}, 1.8)

    def test_missing_nominal_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trip_shift({1.62: (0.8, 0.81, 2.0), 1.98: (0.8, 0.81, 2.0)}, 1.8)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
        time, columns = measure.read_wrdata(path, ["v(b)"])
        self.assertEqual(list(columns["v(b)"]), [2, 4, 6])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata("/nonexistent/wave.txt", ["v(a)"])

    def test_missing_column_fails(self):
        path = self.write(" time v(a)\n 0 1\n 1 2\n 2 3\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(path, ["v(b)"])

    def test_garbled_number_fails(self):
        path = self.write(" time v(a)\n 0 1\n 1 x\n 2 3\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(path, ["v(a)"])

    def test_time_going_back_fails(self):
        path = self.write(" time v(a)\n 0 1\n 2 2\n 1 3\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(path, ["v(a)"])

    def test_reads_printed_values(self):
        path = self.write("p1_overdrive_mv = 3.7e+02\nother = 1\nn1_overdrive_mv = 1.5e+02\n")
        values = measure.read_printed(path, ["n1_overdrive_mv", "p1_overdrive_mv"])
        self.assertEqual(values, {"n1_overdrive_mv": 150.0, "p1_overdrive_mv": 370.0})

    def test_printed_value_missing_twice_or_garbled_fails(self):
        for text in ("p1_overdrive_mv = 3.7e+02\n",
                     "p1_overdrive_mv = 3.7e+02\nn1_overdrive_mv = 1\nn1_overdrive_mv = 2\n",
                     "p1_overdrive_mv = 3.7e+02\nn1_overdrive_mv = x\n",
                     "p1_overdrive_mv = nan\nn1_overdrive_mv = 1\n"):
            with self.assertRaises(measure.MeasureError):
                measure.read_printed(self.write(text), ["p1_overdrive_mv", "n1_overdrive_mv"])
        with self.assertRaises(measure.MeasureError):
            measure.read_printed("/nonexistent/bias.txt", ["p1_overdrive_mv"])

    def test_parameter_read_once(self):
        path = self.write("module m #(parameter int N_FAST = 192)\n")
        self.assertEqual(measure.read_parameter(path, "N_FAST"), 192)
        path = self.write("parameter int N_FAST = 192, N_FAST = 200\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_parameter(path, "N_FAST")


if __name__ == "__main__":
    unittest.main()
