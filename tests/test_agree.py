import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from agree import search  # noqa: E402
from conversion_runs import flag_level, read_conversions, stop_ns, trip_from_edges  # noqa: E402


class Search(unittest.TestCase):
    def test_each_outcome(self):
        self.assertEqual(search(95, [1, 0]), ([95, 96], 0))
        self.assertEqual(search(95, [0, 1]), ([95, 94], -1))
        self.assertEqual(search(95, [1, 1, 0]), ([95, 96, 97], 1))
        self.assertEqual(search(95, [0, 0]), ([95, 94], -2))
        self.assertEqual(search(95, [1, 1, 1]), ([95, 96, 97], 2))

    def test_flags_against_the_count_fail(self):
        for flags in ([1, 1], [1, 0, 0], [0, 1, 1], [0, 0, 1], [1], []):
            with self.assertRaises(measure.MeasureError, msg=str(flags)):
                search(95, flags)


class ModelTrip(unittest.TestCase):
    # each ring runs alone, so each has its own enable
    ref_enable = 144e-9
    sense_enable = 1800e-9

    def edges(self, enable, period, offset, count):
        return enable + offset + period * np.arange(1, count + 1)

    def trip(self, sense, reference, count=208):
        return trip_from_edges(sense, reference, self.sense_enable, self.ref_enable, count)

    def test_known_rings(self):
        # M* = 208 * 20/45 + (0.3 - 2.5)/45 = 92.4 - 0.049
        sense = self.edges(self.sense_enable, 20e-9, 0.3e-9, 60)
        reference = self.edges(self.ref_enable, 45e-9, 2.5e-9, 12)
        point, code, sense_period, ref_period = self.trip(sense, reference)
        self.assertAlmostEqual(point, 208 * 20 / 45 + (0.3 - 2.5) / 45, places=6)
        self.assertEqual(code, 92)
        self.assertAlmostEqual(sense_period, 20e-9, delta=1e-15)
        self.assertAlmostEqual(ref_period, 45e-9, delta=1e-15)

    def test_each_offset_from_its_own_enable(self):
        # the same rings with their enables 6 ns apart, then swapped, move M* by twice that over Tc
        sense_enable = self.ref_enable + 6e-9
        sense = self.edges(sense_enable, 20e-9, 0.3e-9, 60)
        reference = self.edges(self.ref_enable, 45e-9, 2.5e-9, 12)
        point, _, _, _ = trip_from_edges(sense, reference, self.ref_enable, sense_enable, 208)
        shift = 2 * 6e-9 / 45e-9
        self.assertAlmostEqual(point, 208 * 20 / 45 + (0.3 - 2.5) / 45 + shift, places=4)

    def test_swapped_rings_differ(self):
        sense = self.edges(self.sense_enable, 20e-9, 0.0, 60)
        reference = self.edges(self.ref_enable, 45e-9, 0.0, 60)
        point, _, _, _ = trip_from_edges(reference, sense, self.ref_enable, self.sense_enable, 208)
        self.assertAlmostEqual(point, 208 * 45 / 20, places=6)

    def test_code_is_below_the_trip_point(self):
        reference = self.edges(self.ref_enable, 40e-9, 0.0, 12)
        point, code, _, _ = self.trip(self.edges(self.sense_enable, 20e-9, -0.4e-9, 60), reference)
        self.assertAlmostEqual(point, 103.99, places=6)
        self.assertEqual(code, 103)
        point, code, _, _ = self.trip(self.edges(self.sense_enable, 20e-9, 0.4e-9, 60), reference)
        self.assertAlmostEqual(point, 104.01, places=6)
        self.assertEqual(code, 104)

    def test_too_few_reference_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.trip(self.edges(self.sense_enable, 20e-9, 0.0, 60), self.edges(self.ref_enable, 45e-9, 0.0, 9))

    def test_edges_before_the_enable_fail(self):
        reference = self.edges(self.ref_enable, 45e-9, 0.0, 12) - 100e-9
        with self.assertRaises(measure.MeasureError):
            self.trip(self.edges(self.sense_enable, 20e-9, 0.0, 60), reference)


class Window(unittest.TestCase):
    def test_stop_follows_count_and_period(self):
        self.assertAlmostEqual(stop_ns(208, 20e-9, 3), 200 + 3 * 1.2 * (4160 + 250))
        self.assertGreater(stop_ns(6656, 20e-9, 1), 1.2 * 6656 * 20)
        self.assertGreater(stop_ns(208, 40e-9, 3), 1.9 * stop_ns(208, 20e-9, 3) - 200)


class Flags(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(flag_level(1.79, 1.8), 1)
        self.assertEqual(flag_level(0.01, 1.8), 0)
        self.assertEqual(flag_level(1.6, 1.62), 1)
        with self.assertRaises(measure.MeasureError):
            flag_level(0.9, 1.8)


TWO_CONVERSIONS = """finish = 9.2e-06
done_edges = 2.000000e+00
measure_failures = 0.000000e+00
start_1 = 1.5e-07
done_1 = 4.63e-06
flag_1 = 1.8
latency_us_1 = 4.48
start_2 = 4.64e-06
done_2 = 9.13e-06
flag_2 = 0.0
latency_us_2 = 4.49
"""


class Figures(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "figures.txt"
        path.write_text(text)
        return path

    def test_known_file(self):
        conversions = read_conversions(self.write(TWO_CONVERSIONS), 1.8)
        self.assertEqual(conversions, [(1, 4.48), (0, 4.49)])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            read_conversions(Path(tempfile.mkdtemp()) / "figures.txt", 1.8)

    def test_garbled_or_incomplete_fails(self):
        bad = [
            TWO_CONVERSIONS.replace("flag_2 = 0.0", "flag_2 = nan"),
            TWO_CONVERSIONS.replace("latency_us_2 = 4.49\n", ""),
            TWO_CONVERSIONS.replace("measure_failures = 0.000000e+00", "measure_failures = 1"),
            TWO_CONVERSIONS.replace("done_edges = 2.000000e+00", "done_edges = 2.5"),
            TWO_CONVERSIONS.replace("done_edges = 2.000000e+00", "done_edges = 0"),
            TWO_CONVERSIONS.replace("finish = 9.2e-06", "finish = -1e9"),
            TWO_CONVERSIONS.replace("flag_1 = 1.8", "flag_1 = 0.9"),
            TWO_CONVERSIONS.replace("done_2 = 9.13e-06", "done_2 = 4.0e-06"),
            TWO_CONVERSIONS.replace("start_1 = 1.5e-07", "start_1 = 1.5e-07\nstart_1 = 1.6e-07"),
        ]
        for text in bad:
            with self.assertRaises(measure.MeasureError):
                read_conversions(self.write(text), 1.8)


if __name__ == "__main__":
    unittest.main()
