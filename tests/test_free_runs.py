import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))
import core_runs  # noqa: E402
import free_running  # noqa: E402
import measure  # noqa: E402

SUPPLY = 1.8
STEP = 0.05e-9


def pulses(time, starts, width):
    # rail-to-rail pulses of the given width, each edge 0.1 ns long
    signal = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / 0.1e-9, 0, 1)
        fall = np.clip((time - start - width) / 0.1e-9, 0, 1)
        signal += rise - fall
    return SUPPLY * np.clip(signal, 0, 1)


def level(time, rise, fall=None):
    up = np.clip((time - rise) / 0.2e-9, 0, 1)
    if fall is not None:
        up -= np.clip((time - fall) / 0.2e-9, 0, 1)
    return SUPPLY * up


def write_run(folder, ref_edges, sense_edges, ref_on=144e-9, ref_off=800e-9, sense_on=850e-9, stop=1300e-9):
    time = np.arange(0.0, stop, STEP)
    columns = {
        "v(sense_clk)": pulses(time, sense_edges, 8e-9),
        "v(ref_clk)": pulses(time, ref_edges, 20e-9),
        "v(sense_en)": level(time, sense_on),
        "v(ref_en)": level(time, ref_on, ref_off),
    }
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(time, *columns.values()))
    Path(folder, "t0.txt").write_text("time " + " ".join(columns) + "\n" + rows + "\n")


class FreeEdges(unittest.TestCase):
    ref_edges = 150e-9 + 45e-9 * np.arange(14)
    sense_edges = 860e-9 + 20e-9 * np.arange(20)

    def test_each_ring_in_its_own_window(self):
        # the wave left in the reference ring gives one more edge after ref_en falls, at 820 ns
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, np.append(self.ref_edges, 820e-9), self.sense_edges)
            sense, reference, sense_enable, ref_enable = core_runs.free_edges(folder, "t0", SUPPLY)
        self.assertEqual(reference.size, 14)
        self.assertEqual(sense.size, 20)
        self.assertAlmostEqual(ref_enable * 1e9, 144.1, places=2)
        self.assertAlmostEqual(sense_enable * 1e9, 850.1, places=2)
        self.assertAlmostEqual(measure.steady_period(reference) * 1e9, 45.0, places=3)
        self.assertAlmostEqual(measure.steady_period(sense) * 1e9, 20.0, places=3)

    def test_too_few_edges_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.ref_edges[:10], self.sense_edges)
            with self.assertRaises(measure.MeasureError):
                core_runs.free_edges(folder, "t0", SUPPLY)

    def test_reference_window_past_the_sensing_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.ref_edges, self.sense_edges, ref_off=900e-9)
            with self.assertRaises(measure.MeasureError):
                core_runs.free_edges(folder, "t0", SUPPLY)

    def test_missing_enable_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, self.ref_edges, self.sense_edges, sense_on=2e-6)
            with self.assertRaises(measure.MeasureError):
                core_runs.free_edges(folder, "t0", SUPPLY)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                core_runs.free_edges(folder, "t0", SUPPLY)


class Windows(unittest.TestCase):
    def test_windows_follow_each_period(self):
        # reference edges at 6 ns + k·45 ns after its enable, sensing at 10 ns + k·20 ns
        reference = 144e-9 + 6e-9 + 45e-9 * np.arange(14)
        sense = 900e-9 + 10e-9 + 20e-9 * np.arange(14)
        ref_ns, sense_ns = core_runs.windows_from(sense, reference, 900e-9, 144e-9)
        self.assertAlmostEqual(ref_ns, 6 + 14.5 * 45 * core_runs.REF_ALLOWANCE, places=6)
        self.assertAlmostEqual(sense_ns, 10 + 14.5 * 20 * core_runs.SENSE_ALLOWANCE, places=6)
        swapped = core_runs.windows_from(reference - 144e-9 + 900e-9, sense - 900e-9 + 144e-9, 900e-9, 144e-9)
        self.assertGreater(swapped[1], 2 * sense_ns)


class AloneRuns(unittest.TestCase):
    def write(self, folder, sense_edges, ref_edges):
        time = np.arange(0.0, 1300e-9, STEP)
        columns = {"v(sense_clk)": pulses(time, sense_edges, 8e-9), "v(ref_clk)": pulses(time, ref_edges, 20e-9)}
        rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(time, *columns.values()))
        Path(folder, "alone_ref.txt").write_text("time " + " ".join(columns) + "\n" + rows + "\n")

    def test_period_of_the_running_ring(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [], 150e-9 + 45e-9 * np.arange(20))
            env = {"SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_DIR": folder}
            (period,) = free_running.periods(env, "alone_ref", (False, True))
        self.assertAlmostEqual(period * 1e9, 45.0, places=3)

    def test_held_ring_that_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 150e-9 + 20e-9 * np.arange(3), 150e-9 + 45e-9 * np.arange(20))
            env = {"SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_DIR": folder}
            with self.assertRaises(measure.MeasureError):
                free_running.periods(env, "alone_ref", (False, True))


if __name__ == "__main__":
    unittest.main()
