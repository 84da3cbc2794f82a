import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402
from model.curves import Spline, first_rise, first_rises  # noqa: E402
from model.design import N_FINE  # noqa: E402
from model.die import Die, ring_line, trip_code  # noqa: E402
from model.design import lock_band_c  # noqa: E402
from model.host import Host, Line, farthest, set_temperatures, step_across, whole_code  # noqa: E402
from model.jitter import band_noise, count_error, edge_error, trip_jitter_codes  # noqa: E402

TEMPERATURES = np.arange(0.0, 101.0, 20.0)
REF_PERIOD = 40e-9


def die_of(trip_points, **extra):
    # a die whose fine trip point is the given function of temperature, with no offsets
    ratio = np.array([trip_points(t) for t in TEMPERATURES]) / N_FINE
    zeros = np.zeros_like(TEMPERATURES)
    return Die(TEMPERATURES, ratio * REF_PERIOD, zeros + REF_PERIOD, zeros, zeros, **extra)


class FirstRise(unittest.TestCase):
    # rises to 3, dips back to 1, then rises to 5
    X = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    Y = np.array([0.0, 3.0, 1.0, 4.0, 5.0])

    def test_first_crossing_before_a_dip(self):
        self.assertTrue(np.allclose(first_rises(self.X, self.Y, [1.5, 2.0]), [0.5, 2.0 / 3.0]))

    def test_level_above_the_dip_takes_the_later_rise(self):
        self.assertTrue(np.allclose(first_rises(self.X, self.Y, [3.5]), [2.0 + 2.5 / 3.0]))

    def test_level_never_reached_or_already_passed(self):
        self.assertTrue(np.all(np.isnan(first_rises(self.X, self.Y, [6.0, -1.0]))))
        self.assertIsNone(first_rise(self.X, self.Y, 6.0))
        self.assertIsNone(first_rise(self.X, self.Y, -1.0))

    def test_level_at_the_first_point(self):
        self.assertEqual(first_rise(self.X, self.Y, 0.0), 0.0)


class Trim(unittest.TestCase):
    def test_straight_line_comes_back(self):
        die = die_of(lambda t: 4000.5 + 12.0 * t)
        host = Host(seed=3, jitter=False)
        line = host.trim(die)
        self.assertAlmostEqual(line.at_zero, 4000.5, places=9)
        self.assertAlmostEqual(line.slope, 12.0, places=9)
        # only the host's rounding to a whole code is left
        targets = set_temperatures()
        codes = line.code(targets)
        errors = host.errors(die, line, targets)
        self.assertTrue(np.allclose(errors, (whole_code(codes) - codes) / 12.0, rtol=0, atol=1e-6))
        self.assertLess(np.max(np.abs(errors)), 0.5 / 12.0 + 1e-6)

    def test_rounding_in_both_directions(self):
        self.assertEqual(whole_code(100.4), 100)
        self.assertEqual(whole_code(100.6), 101)
        self.assertEqual(whole_code(100.5), 101)
        # 4000.7 rounds up and trips late, 4001.3 rounds down and trips early
        die = die_of(lambda t: 4000.5 + 12.0 * t)
        host = Host(seed=3, jitter=False)
        line = Line(4000.5, 12.0)
        up, down = host.errors(die, line, [0.2 / 12.0, 0.8 / 12.0])
        self.assertAlmostEqual(up, 0.3 / 12.0, places=6)
        self.assertAlmostEqual(down, -0.3 / 12.0, places=6)

    def test_known_bow_at_50c(self):
        # M* = 4000.5 + 12 T - 0.012 T (100 - T); the line's 4600.5 at 50 C is programmed as 4601,
        # which M* reaches where 0.012 T^2 + 10.8 T - 600.5 = 0
        die = die_of(lambda t: 4000.5 + 12.0 * t - 0.012 * t * (100.0 - t))
        host = Host(seed=3, jitter=False)
        line = host.trim(die)
        expected = (-10.8 + math.sqrt(10.8 ** 2 + 4 * 0.012 * 600.5)) / (2 * 0.012) - 50.0
        self.assertAlmostEqual(expected, 2.535, places=3)
        self.assertAlmostEqual(host.errors(die, line, [50.0])[0], expected, places=3)

    def test_trim_code_of_a_known_point(self):
        die = die_of(lambda t: 1234.7 + 10.0 * t)
        self.assertEqual(Host(seed=3, jitter=False).trip_code(die, 0.0), 1234)

    def test_lock_band_holds_the_code(self):
        # the ratio passes 1/2 at 50 C, and the code stands still over the band around it
        die = die_of(lambda t: N_FINE * (0.45 + 0.001 * t), lock_band_c=0.5)
        self.assertAlmostEqual(die.lock_c, 50.0, places=2)
        held = die.trip_point(np.array([49.8, 50.0, 50.2]), N_FINE)
        self.assertTrue(np.all(held == N_FINE * 0.5))
        self.assertLess(die.trip_point(49.7, N_FINE), N_FINE * 0.5)

    def test_band_between_grid_points(self):
        # The ratio passes 1/2 at 49.55 C and is held over 49.30 to 49.80 C. The line programs 3328 up
        # to 49.62 C, which trips at the band's foot, 0.32 C early, and 3329 above it, which trips at
        # its top. The fine grid finds both, and a 1 C grid steps over the band.
        die = die_of(lambda t: N_FINE * (0.45045 + 0.001 * t), lock_band_c=0.5)
        host = Host(seed=3, jitter=False)
        line = host.trim(die)
        fine = host.errors(die, line, set_temperatures())
        coarse = host.errors(die, line, np.arange(0.0, 100.5, 1.0))
        self.assertAlmostEqual(farthest(fine), -0.32, places=3)
        self.assertAlmostEqual(np.max(fine), 0.168, places=3)
        self.assertLess(np.max(np.abs(coarse)), 0.15)

    def test_code_steps_of_a_straight_line(self):
        steps = np.diff(Host(seed=3, jitter=False).code_trips(die_of(lambda t: 4000.5 + 12.0 * t)))
        self.assertEqual(steps.size, 1199)
        self.assertTrue(np.allclose(steps, 1.0 / 12.0, rtol=0, atol=1e-9))

    def test_code_steps_across_the_band(self):
        # Held at 3328 over 49.30 to 49.80 C: 3328 trips at the band's foot and 3329 at its top, where
        # the ratio jumps to 3329.66 between grid points 49.795 and 49.800 C, so 0.005/1.66 before it.
        die = die_of(lambda t: N_FINE * (0.45045 + 0.001 * t), lock_band_c=0.5)
        steps = np.diff(Host(seed=3, jitter=False).code_trips(die))
        self.assertAlmostEqual(np.max(steps), 49.795 + 0.005 / 1.66 - 49.30, places=4)
        self.assertAlmostEqual(np.median(steps), 1.0 / (N_FINE * 0.001), places=6)

    def test_step_across_the_band(self):
        # the same die, the step whose two trips enclose the band
        die = die_of(lambda t: N_FINE * (0.45045 + 0.001 * t), lock_band_c=0.5)
        step = step_across(Host(seed=3, jitter=False).code_trips(die), 49.55)
        self.assertAlmostEqual(step, 49.795 + 0.005 / 1.66 - 49.30, places=4)

    def test_step_across_needs_codes_on_both_sides(self):
        with self.assertRaises(ValueError):
            step_across(Host(seed=3, jitter=False).code_trips(die_of(lambda t: 4000.5 + 12.0 * t)), -5.0)

    def test_code_trips_need_two_codes(self):
        with self.assertRaises(ValueError):
            Host(seed=3, jitter=False).code_trips(die_of(lambda t: 4000.2 + 0.001 * t))

    def test_band_of_each_corner(self):
        # a corner that the lock run did not reach takes the widest band, ff_cold's
        self.assertEqual(lock_band_c("tt"), 0.009)
        self.assertEqual(lock_band_c("ss_hot"), 0.008)
        self.assertEqual(lock_band_c("ss_cold"), 0.024)


class Jitter(unittest.TestCase):
    frequency = 10.0 ** np.arange(4.0, 11.01, 0.05)

    def test_edge_error(self):
        # 1 mV over slopes of 1 and 2 V/ns: sqrt((1 + 1/4)/2) ps
        self.assertAlmostEqual(edge_error(1e-3, [1e9, -2e9]) * 1e12, math.sqrt(0.625), places=9)

    def test_white_band(self):
        # 2 nV per root Hz from 10 kHz to 1 GHz
        density = np.full(self.frequency.size, 2e-9)
        expected = 2e-9 * math.sqrt(1e9 - 1e4)
        self.assertAlmostEqual(band_noise(self.frequency, density, 1e9, 1e4) / expected, 1.0, places=9)
        self.assertAlmostEqual(band_noise(self.frequency, density, 4e9, 1e4) / expected, 2.0, places=4)

    def test_flicker_band(self):
        # density squared K/f gives K ln(top/bottom), a decade at a time
        density = np.sqrt(1e-12 / self.frequency)
        self.assertAlmostEqual(band_noise(self.frequency, density, 1e6, 1e4) ** 2 / (1e-12 * math.log(100)), 1.0,
                               places=2)

    def test_band_outside_the_spectrum_fails(self):
        density = np.full(self.frequency.size, 2e-9)
        for top, bottom in ((1e12, 1e4), (1e9, 1e3), (1e4, 1e9)):
            with self.assertRaises(ValueError):
                band_noise(self.frequency, density, top, bottom)

    def test_count_error(self):
        self.assertAlmostEqual(count_error(2e-12, 100) * 1e12, 2 * math.sqrt(1400), places=9)

    def test_sum_over_both_counts(self):
        # 1 ps sensing edges over N = 100, 3 ps reference edges over M = 50, Tc = 40 ns
        codes = trip_jitter_codes(1e-12, 3e-12, 100, 50, 40e-9)
        self.assertAlmostEqual(codes, math.sqrt(1400 + 9 * 700) * 1e-12 / 40e-9, places=12)
        swapped = trip_jitter_codes(1e-12, 3e-12, 50, 100, 40e-9)
        self.assertGreater(swapped / codes, 1.3)


class Rings(unittest.TestCase):
    def test_line_through_the_edges(self):
        # the first edge comes late, the fit starts after it
        edges = 1e-9 + 5e-9 + 20e-9 * np.arange(1, 13)
        edges[0] += 3e-9
        period, offset = ring_line(edges, 1e-9)
        self.assertAlmostEqual(period * 1e9, 20.0, places=6)
        self.assertAlmostEqual(offset * 1e9, 5.0, places=6)

    def test_too_few_edges_fail(self):
        with self.assertRaises(ValueError):
            ring_line([2e-9, 3e-9, 4e-9], 1e-9)

    def test_trip_code_is_below_the_trip_point(self):
        self.assertEqual(trip_code(100.0), 99)
        self.assertEqual(trip_code(100.3), 100)

    def test_spline_passes_every_point_and_keeps_a_cubic(self):
        cubic = np.polynomial.Polynomial([0.4, 2e-3, 3e-6, -2e-8])
        spline = Spline(TEMPERATURES, cubic(TEMPERATURES))
        self.assertTrue(np.allclose(spline(TEMPERATURES), cubic(TEMPERATURES), rtol=0, atol=1e-12))
        self.assertAlmostEqual(float(spline(37.0)), cubic(37.0), places=12)
        self.assertAlmostEqual(float(spline.slope(37.0)), cubic.deriv()(37.0), places=12)

    def test_farthest_keeps_its_sign_in_both_orders(self):
        self.assertEqual(farthest([-0.3, 0.2]), -0.3)
        self.assertEqual(farthest([0.2, -0.3]), -0.3)
        self.assertEqual(farthest([0.5, -0.3]), 0.5)


class Outputs(unittest.TestCase):
    windows = {"sense": (0.0, 1.0), "ref": (0.0, 1.0)}

    def noise(self):
        frequency = 10.0 ** np.arange(4.0, 11.01, 0.05)
        return {ring: (0.9, frequency, np.full(frequency.size, 1e-8)) for ring in model_bench.RINGS}

    def write_noise(self, folder, temperatures, threshold="0.8"):
        for temperature in temperatures:
            Path(folder, f"t{temperature}_noise.txt").write_text(
                f"sense_threshold = {threshold}\nref_threshold = 0.9\n")
            for ring in model_bench.RINGS:
                Path(folder, f"t{temperature}_{ring}_spectrum.txt").write_text(
                    "frequency inoise_spectrum\n1e4 1e-8\n1e7 1e-8\n1e11 1e-8\n")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                model_bench.edge_errors(folder, "t0", 1.8, self.noise(), self.windows)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "t0.txt").write_text("time v(xcore.xsense_n3) v(xcore.xref_n3)\n0 0.1 0.2\n1e-9 x 0.3\n2e-9 0.5 0.4\n")
            with self.assertRaises(measure.MeasureError):
                model_bench.edge_errors(folder, "t0", 1.8, self.noise(), self.windows)

    def test_known_edges(self):
        # input edges of 0.9 V/ns through the threshold, 10 to 90 % in 1.6 ns, so the band ends at 625 MHz
        time = np.arange(0.0, 200e-9, 0.05e-9)
        phase = (time / 20e-9) % 1.0
        signal = np.where(phase < 0.5, 1.8 * np.clip(phase / 0.1, 0, 1), 1.8 * np.clip((1.0 - phase) / 0.1, 0, 1))
        with tempfile.TemporaryDirectory() as folder:
            rows = "\n".join(f"{t:.6e} {v:.6e} {v:.6e}" for t, v in zip(time, signal))
            Path(folder, "t0.txt").write_text("time v(xcore.xsense_n3) v(xcore.xref_n3)\n" + rows + "\n")
            errors, bandwidths = model_bench.edge_errors(folder, "t0", 1.8, self.noise(), self.windows)
        self.assertAlmostEqual(bandwidths["sense"] / 625e6, 1.0, places=2)
        expected = 1e-8 * math.sqrt(625e6 - 1e4) / 0.9e9
        self.assertAlmostEqual(errors["ref"] / expected, 1.0, places=2)

    def test_missing_noise_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_noise(folder, model_bench.TEMPERATURES[:-1])
            with self.assertRaises(measure.MeasureError):
                model_bench.read_noise(folder, 1.8)

    def test_threshold_not_found_fails(self):
        # a failed meas leaves the -1 that the deck set before it
        with tempfile.TemporaryDirectory() as folder:
            self.write_noise(folder, model_bench.TEMPERATURES, threshold="-1")
            with self.assertRaises(measure.MeasureError):
                model_bench.read_noise(folder, 1.8)

    def test_bend_of_a_kinked_curve(self):
        self.assertAlmostEqual(model_bench.bend_pct([1.0, 2.0, 3.0, 4.0]), 0.0)
        self.assertAlmostEqual(model_bench.bend_pct([1.0, 1.0, 1.5, 1.0]), 50.0)


if __name__ == "__main__":
    unittest.main()
