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


def pulled_rings(advance, pull, marks=400, sense_period=20e-9):
    """Sense edges every sense_period, and reference edges whose advance in sensing periods over each
    reference period is advance + pull·sin(2π·phase), the phase being the sensing ring's at that edge."""
    sense = np.arange(0.0, sense_period * (advance + 1) * (marks + 2), sense_period)
    reference = [0.3 * sense_period]
    for _ in range(marks):
        phase = reference[-1] / sense_period
        reference.append(reference[-1] + sense_period * (advance + pull * np.sin(2 * np.pi * phase)))
    return sense, np.array(reference)


class PhasePull(unittest.TestCase):
    HALF = lock_run.Fraction(1, 2)

    def test_advance_of_known_rings(self):
        phase, advance = lock_run.phase_advances(*pulled_rings(2.013, 2e-4), 0.0, self.HALF)
        self.assertTrue(np.allclose(advance, 2.013 + 2e-4 * np.sin(2 * np.pi * phase), rtol=0, atol=1e-9))

    def test_spread_is_twice_the_pull(self):
        for pull in (1e-4, 2e-4):
            groups = [lock_run.phase_advances(*pulled_rings(advance, pull), 0.0, self.HALF)
                      for advance in (1.99, 2.013)]
            spread, error = lock_run.pull_spread(groups)
            self.assertAlmostEqual(spread / (2 * pull), 1.0, places=4)
            self.assertLess(error, 1e-3 * pull)

    def test_band_from_the_steps(self):
        # R = 0.5 + 0.0018 (T - 50): the advance 1/R falls by 4·0.0018 a C, so a pull of 1e-4 holds 2e-4/0.0072 C
        slope = 0.0018
        steps, results, pulls = [], {}, {}
        for index in (-4, -3, -2, -1, 1, 2, 3, 4):
            temperature = 50.0 + 0.25 * index
            ratio = 0.5 + slope * (temperature - 50.0)
            steps.append((index, temperature, 0.0, 1.0))
            results[index] = (ratio, 3.0)
            pulls[index] = lock_run.phase_advances(*pulled_rings(1.0 / ratio, 1e-4), 0.0, self.HALF)
        figures = lock_run.judge(self.HALF, steps, results, None, 50.0, pulls)
        self.assertAlmostEqual(figures["phase_band_c"], 2e-4 / (4 * slope), delta=2e-4 / (4 * slope) * 1e-2)
        self.assertEqual(figures["lock_band_c"], 0.0)

    def test_too_few_marks_fail(self):
        sense, reference = pulled_rings(2.01, 1e-4, marks=3)
        with self.assertRaises(measure.MeasureError):
            lock_run.phase_advances(sense, reference, reference[2], self.HALF)

    def test_uncovered_phase_fails(self):
        phase = np.full(50, 0.25)
        with self.assertRaises(measure.MeasureError):
            lock_run.pull_spread([(phase, np.full(50, 2.0))])


if __name__ == "__main__":
    unittest.main()
