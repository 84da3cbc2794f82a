import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.correction import (  # noqa: E402
    COUNT_MAX, HALF_MAX, K_FAST, K_FINE, N_FAST, N_FINE, c0_code, correction_on, gain_code, half_count,
    mark_pair, mean_ref_count, n_prime_half, ref_count,
)

GENERATOR = ROOT / "tests" / "cases" / "correction_table.py"


def table_generator():
    spec = importlib.util.spec_from_file_location("correction_table", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CorrectionOff(unittest.TestCase):
    def test_count_equal_to_c0_gives_2n(self):
        for n in (N_FAST, N_FINE):
            for count in (180, 240, 600, 6000, 19000, COUNT_MAX):
                for g in (-16383, -8192, -6947, -3277, 0, 4096, 16383):
                    self.assertEqual(n_prime_half(n, count, 16 * count, g), 2 * n, (n, count, g))

    def test_c0_of_zero_gives_2n(self):
        for n in (N_FAST, N_FINE):
            for count in (0, 2, 240, 9506, COUNT_MAX):
                self.assertEqual(n_prime_half(n, count, 0, -6947), 2 * n)

    def test_gain_outside_one_turns_the_correction_off(self):
        for g in (-32768, -16385, -16384, 16384, 16385, 32767):
            self.assertFalse(correction_on(3840, g))
            self.assertEqual(n_prime_half(N_FAST, 300, 4000, g), 2 * N_FAST, g)

    def test_gain_just_inside_one_keeps_it(self):
        self.assertEqual(n_prime_half(N_FAST, 300, 4000, -16383), 499)
        self.assertEqual(n_prime_half(N_FAST, 300, 4000, 16383), 347)


class HandWorked(unittest.TestCase):
    # fine mode at 1.62 V and 0 C: g = -0.424 is -6947 / 16384, C0 = 7000 and C = 9506, so C/C0 = 1.358
    # 1 - g = 23331 and 1 + g = 9437 in units of 1/16384
    # numerator = 16 * 9506 * 23331 + 112000 * 9437 = 4605495776
    # denominator = 16 * 9506 * 9437 + 112000 * 23331 = 4048401952
    # N2 = (4 * 6656 * 4605495776 + 4048401952) // (2 * 4048401952) = 122620767942176 // 8096803904 = 15144
    def test_half_count(self):
        self.assertEqual(gain_code(-0.424), -6947)
        self.assertEqual(c0_code(7000), 112000)
        self.assertEqual(n_prime_half(N_FINE, 9506, 112000, -6947), 15144)

    # The tripsense architecture (Supply correction) gives 0.08 % for the bilinear form. Against
    # 2 * N * 1.358^0.424 = 15156.29 the half count is 0.081 % low, and the bilinear form itself
    # 0.082 %, so that bound is kept and the case is a listed miss.
    @unittest.expectedFailure
    def test_against_the_power_law(self):
        law = 2 * N_FINE * 1.358 ** 0.424
        self.assertLessEqual(abs(n_prime_half(N_FINE, 9506, 112000, -6947) / law - 1), 0.0008)


class Rounding(unittest.TestCase):
    # g = -0.5 in fast mode; 2 * N * numerator / denominator is 409.5, 397.49997 and 387.50007
    def test_exact_half_rounds_up(self):
        self.assertEqual(n_prime_half(N_FAST, 250, 4128, -8192), 410)

    def test_just_below_a_half_rounds_down(self):
        self.assertEqual(n_prime_half(N_FAST, 242, 4241, -8192), 397)

    def test_just_above_a_half_rounds_up(self):
        self.assertEqual(n_prime_half(N_FAST, 212, 3910, -8192), 388)


class Limits(unittest.TestCase):
    def test_saturates_at_the_register(self):
        self.assertEqual(HALF_MAX, 32767)
        self.assertEqual(n_prime_half(N_FAST, 600, 1, -16383), HALF_MAX)
        self.assertEqual(n_prime_half(N_FINE, 19000, 8, -12000), HALF_MAX)

    def test_never_below_one_half_count(self):
        self.assertEqual(n_prime_half(N_FAST, 600, 1, 16383), 1)

    def test_inputs_outside_the_ports_fail(self):
        for count, c0, g in ((-1, 16, 0), (COUNT_MAX + 1, 16, 0), (240, -1, 0), (240, 1 << 20, 0),
                             (240, 3840, -32769), (240, 3840, 32768)):
            with self.assertRaises(ValueError, msg=(count, c0, g)):
                n_prime_half(N_FAST, count, c0, g)
        with self.assertRaises(ValueError):
            c0_code(65536)
        with self.assertRaises(ValueError):
            gain_code(2.0)


class Pairs(unittest.TestCase):
    # set pair C0 = 250.5, g = -0.45; release pair C0 = 281.75, g = -0.5
    pairs = (4008, 4508, -7373, -8192)

    def test_flag_picks_the_pair(self):
        self.assertEqual(mark_pair(0, *self.pairs), (4008, -7373))
        self.assertEqual(mark_pair(1, *self.pairs), (4508, -8192))
        self.assertEqual(half_count(False, 300, 0, *self.pairs), 451)
        self.assertEqual(half_count(False, 300, 1, *self.pairs), 429)

    def test_only_the_deciding_pair_turns_the_correction_off(self):
        self.assertEqual(half_count(False, 300, 0, 0, 4508, -7373, -8192), 2 * N_FAST)
        self.assertEqual(half_count(False, 300, 1, 0, 4508, -7373, -8192), 429)


class ReferenceCount(unittest.TestCase):
    def test_offset_of_two_cycles(self):
        self.assertEqual(ref_count(238 * 8000 - 1), 239)
        self.assertEqual(ref_count(238 * 8000 + 1), 240)
        self.assertEqual(ref_count(1 + K_FAST * 39668), 240)
        self.assertEqual(ref_count(1 + K_FINE * 98948), 19000)

    def test_saturates(self):
        self.assertEqual(ref_count(70000 * 8000 + 1), COUNT_MAX)

    def test_edge_on_a_clk_edge_fails(self):
        with self.assertRaises(ValueError):
            ref_count(238 * 8000)

    def test_mean_over_phase(self):
        self.assertAlmostEqual(mean_ref_count(40e-9, False), 48 * 5 + 1.5)
        self.assertAlmostEqual(mean_ref_count(40e-9, True), 1536 * 5 + 1.5)


class Table(unittest.TestCase):
    def test_committed_table_is_current(self):
        generator = table_generator()
        self.assertEqual(generator.TABLE.read_text(), generator.table_text())

    def test_table_covers_the_cases(self):
        names = [line.split("#", 1)[1].strip() for line in table_generator().table_text().splitlines()
                 if not line.startswith("#")]
        for part in ("C0 of 0", "C equal to C0", "g of -0.5", "g of -0.2", "is off", "smallest C", "largest C",
                     "widest N'", "saturated", "lead of 18", "lead of the budget", "after its half count",
                     "release pair", "exact half", "fine"):
            self.assertTrue(any(part in name for name in names), part)


if __name__ == "__main__":
    unittest.main()
