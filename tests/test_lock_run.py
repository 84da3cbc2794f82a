import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))
import lock_run  # noqa: E402
import measure  # noqa: E402

SETTLED = 444e-9


def edges(period, stop=1e-6, phase=5e-9):
    return np.arange(phase, stop, period)


class CoarseWindow(unittest.TestCase):
    def test_slower_ring_sets_the_window(self):
        # 10 periods of 87 ns with a quarter to spare, after the settling
        expected = np.ceil((444 + 1.25 * 10 * 87) / 10) * 10
        self.assertEqual(lock_run.coarse_stop_ns(edges(30e-9), edges(87e-9), SETTLED), expected)
        self.assertEqual(lock_run.coarse_stop_ns(edges(87e-9), edges(30e-9), SETTLED), expected)

    def test_sized_window_holds_the_edges(self):
        for phase in np.linspace(0, 94e-9, 7):
            stop = lock_run.coarse_stop_ns(edges(30e-9), edges(94e-9, phase=phase), SETTLED) * 1e-9
            longer = edges(94e-9, stop=stop, phase=phase)
            self.assertGreaterEqual(np.count_nonzero(longer >= SETTLED), lock_run.WINDOW_EDGES)

    def test_edges_of_the_slower_ring_are_counted(self):
        self.assertEqual(lock_run.window_edges(edges(30e-9), edges(87e-9), SETTLED), 6)
        self.assertEqual(lock_run.window_edges(edges(87e-9), edges(30e-9), SETTLED), 6)

    def test_one_edge_cannot_size_a_window(self):
        with self.assertRaises(measure.MeasureError):
            lock_run.coarse_stop_ns(edges(30e-9), edges(400e-9), SETTLED)

    def test_short_window_fails_the_periods(self):
        with self.assertRaises(measure.MeasureError):
            lock_run.window_periods(edges(30e-9), edges(87e-9), SETTLED)
        periods = lock_run.window_periods(edges(30e-9), edges(50e-9), SETTLED)
        self.assertAlmostEqual(periods[0] / 30e-9, 1.0, places=9)
        self.assertAlmostEqual(periods[1] / 50e-9, 1.0, places=9)


if __name__ == "__main__":
    unittest.main()
