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
from model.curves import Spline  # noqa: E402
from model.design import N_FINE  # noqa: E402
from model.die import Die, ring_line, trip_code  # noqa: E402
from model.host import Host, farthest  # noqa: E402
from model.jitter import count_error, edge_error, trip_jitter_codes  # noqa: E402

TEMPERATURES = np.arange(0.0, 101.0, 20.0)
REF_PERIOD = 40e-9


def die_of(trip_points, **extra):
    # a die whose fine trip point is the given function of temperature, with no offsets
    ratio = np.array([trip_points(t) for t in TEMPERATURES]) / N_FINE
    zeros = np.zeros_like(TEMPERATURES)
    return Die(TEMPERATURES, ratio * REF_PERIOD, zeros + REF_PERIOD, zeros, zeros, **extra)


class Trim(unittest.TestCase):
    def test_straight_line_comes_back(self):
        die = die_of(lambda t: 4000.5 + 12.0 * t)
        host = Host(seed=3, jitter=False)
        line = host.trim(die)
        self.assertAlmostEqual(line.at_zero, 4000.5, places=9)
        self.assertAlmostEqual(line.slope, 12.0, places=9)
        errors = host.errors(die, line, np.arange(0.0, 101.0, 1.0))
        self.assertLess(np.max(np.abs(errors)), 1e-6)

    def test_known_bow_at_50c(self):
        # M* = 4000.5 + 12 T - 0.012 T (100 - T) meets the trim line's 4600.5 where
        # 0.012 T^2 + 10.8 T - 600 = 0
        die = die_of(lambda t: 4000.5 + 12.0 * t - 0.012 * t * (100.0 - t))
        host = Host(seed=3, jitter=False)
        line = host.trim(die)
        expected = (-10.8 + math.sqrt(10.8 ** 2 + 4 * 0.012 * 600)) / (2 * 0.012) - 50.0
        self.assertAlmostEqual(expected, 2.494, places=3)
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


class Jitter(unittest.TestCase):
    def test_edge_error(self):
        # 1 mV over slopes of 1 and 2 V/ns: sqrt((1 + 1/4)/2) ps
        self.assertAlmostEqual(edge_error(1e-3, [1e9, -2e9]) * 1e12, math.sqrt(0.625), places=9)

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
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                model_bench.edge_errors(folder, "t0", {"sense_threshold": 0.9, "ref_threshold": 0.9,
                                                       "sense_noise": 1e-3, "ref_noise": 1e-3})

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "t0.txt").write_text("time v(xcore.xsense_n4) v(xcore.xref_n4)\n0 0.1 0.2\n1e-9 x 0.3\n2e-9 0.5 0.4\n")
            with self.assertRaises(measure.MeasureError):
                model_bench.edge_errors(folder, "t0", {"sense_threshold": 0.9, "ref_threshold": 0.9,
                                                       "sense_noise": 1e-3, "ref_noise": 1e-3})

    def test_missing_noise_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for temperature in model_bench.TEMPERATURES[:-1]:
                Path(folder, f"t{temperature}_noise.txt").write_text(
                    "sense_threshold = 0.8\nref_threshold = 0.9\nsense_noise = 1e-3\nref_noise = 2e-3\n")
            with self.assertRaises(measure.MeasureError):
                model_bench.read_noise(folder, 1.8)

    def test_threshold_not_found_fails(self):
        # a failed meas leaves the -1 that the deck set before it
        with tempfile.TemporaryDirectory() as folder:
            for temperature in model_bench.TEMPERATURES:
                Path(folder, f"t{temperature}_noise.txt").write_text(
                    "sense_threshold = -1\nref_threshold = 0.9\nsense_noise = 1e-3\nref_noise = 2e-3\n")
            with self.assertRaises(measure.MeasureError):
                model_bench.read_noise(folder, 1.8)


if __name__ == "__main__":
    unittest.main()
