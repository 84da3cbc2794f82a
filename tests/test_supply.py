import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import supply  # noqa: E402

# rings whose ratio follows the supply as a power of the reference period: R ∝ V^0.5 and Tc ∝ V^-1.3,
# so d ln R / d ln Tc = -0.385
LAW_SENSE = -0.8
LAW_REF = -1.3


def rings(volts, temperature, sense_law=LAW_SENSE):
    scale = volts / 1.8
    return supply.Rings(run_edge=supply.RUN_EDGE_NS * 1e-9, sense_period=20e-9 * (1 + 0.002 * temperature) * scale ** sense_law,
                        rise_offset=0.3e-9, fall_offset=-9.7e-9,
                        ref_period=45e-9 * (1 - 0.0017 * temperature) * scale ** LAW_REF, ref_offset=-1.4e-9)


def fitted(temperature, sense_law=LAW_SENSE):
    return supply.Fitted({volts: rings(volts, temperature, sense_law) for volts in supply.SUPPLIES})


class Correction(unittest.TestCase):
    grid = np.round(np.arange(1.62, 1.9801, 0.01), 3)

    def shifts(self, gain=None, sense_law=LAW_SENSE):
        low, high = fitted(25.0, sense_law), fitted(25.0 + supply.RISE, sense_law)
        c0 = low(supply.NOMINAL).count(supply.K_FAST)
        g = supply.host_gain(low) if gain is None else gain
        corrected = supply.trip_over_supply(low, high, 25.0, supply.c0_code(c0), supply.gain_code(g), self.grid)
        uncorrected = supply.trip_over_supply(low, high, 25.0, 0, 0, self.grid)
        return g, np.ptp(corrected), np.ptp(uncorrected), corrected

    def test_host_gain_follows_the_law(self):
        g, _, _, _ = self.shifts()
        self.assertAlmostEqual(g, (LAW_SENSE - LAW_REF) / LAW_REF, delta=0.01)

    def test_correction_holds_the_trip(self):
        # the count steps leave well under a degree where the uncorrected trip moves tens of degrees
        _, corrected, uncorrected, trips = self.shifts()
        self.assertGreater(uncorrected, 20.0)
        self.assertLess(corrected, 1.5)
        self.assertAlmostEqual(trips[np.argmin(np.abs(self.grid - 1.8))], 25.0, delta=0.05)

    def test_gain_of_the_wrong_sign_doubles_the_shift(self):
        g, _, uncorrected, _ = self.shifts()
        _, wrong, _, _ = self.shifts(gain=-g)
        self.assertGreater(wrong, 1.5 * uncorrected)

    def test_rings_with_no_supply_law_need_no_correction(self):
        _, corrected, uncorrected, _ = self.shifts(sense_law=LAW_REF)
        self.assertLess(uncorrected, 0.05)
        self.assertLess(corrected, 0.6)

    def test_half_counts_reach_the_falls(self):
        # an odd half count closes on a fall, which comes 10 ns before the rise that follows it
        one = rings(1.8, 25.0)
        self.assertAlmostEqual((one.trip_point(417) - one.trip_point(416)) * one.ref_period,
                               one.sense_period - 10e-9, places=15)
        self.assertAlmostEqual((one.trip_point(418) - one.trip_point(417)) * one.ref_period, 10e-9, places=15)


class Runs(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                supply.rings_of(folder, "v1.8_t0", 1.8)

    def test_too_few_supplies_fail(self):
        with self.assertRaises(measure.MeasureError):
            supply.Fitted({1.62: rings(1.62, 25.0), 1.8: rings(1.8, 25.0)})

    def test_known_rings_from_a_run(self):
        # a sensing ring resting high, falls 10 ns before each rise, and a reference ring
        time = np.arange(0.0, 900e-9, 0.05e-9)
        start = supply.ENABLE_NS * 1e-9

        def wave(first_rise, period, low_time):
            phase = ((time - start - first_rise) % period)
            up = np.where(phase < period - low_time, 1.0, 0.0)
            return 1.8 * np.where(time < start + first_rise - low_time, 1.0, up)

        sense = wave(20.3e-9, 20e-9, 10e-9)
        reference = wave(43.6e-9, 45e-9, 20e-9)
        with tempfile.TemporaryDirectory() as folder:
            rows = "\n".join(f"{t:.6e} {s:.6e} {r:.6e}" for t, s, r in zip(time, sense, reference))
            Path(folder, "v1.8_t0.txt").write_text("time v(sense_clk) v(ref_clk)\n" + rows + "\n")
            found = supply.rings_of(folder, "v1.8_t0", 1.8)
        # the waves step between samples 50 ps apart, so each edge is read within that
        self.assertAlmostEqual(found.sense_period * 1e9, 20.0, places=2)
        self.assertAlmostEqual(found.rise_offset * 1e9, 0.3, delta=0.05)
        self.assertAlmostEqual(found.fall_offset * 1e9, -9.7, delta=0.05)
        self.assertAlmostEqual(found.ref_period * 1e9, 45.0, places=2)
        self.assertAlmostEqual(found.ref_offset * 1e9, -1.4, delta=0.05)


if __name__ == "__main__":
    unittest.main()
