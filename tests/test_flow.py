import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


class TimingReport(unittest.TestCase):
    def test_known_numbers(self):
        values = run.timing_figures(case("flow_timing.log"))
        self.assertEqual(values["setup_slack_slow"], 0.0412)
        self.assertEqual(values["setup_slack_fast"], 3.1875)
        self.assertEqual(values["hold_slack_slow"], 0.3817)
        self.assertEqual(values["hold_slack_fast"], 0.1153)
        self.assertEqual(values["area_um2"], 98212.5)
        self.assertEqual(values["cell_area_um2"], 40101.25)

    def test_worst_at_the_slow_corner(self):
        values = run.timing_figures(case("flow_timing.log"))
        self.assertEqual(values["setup_slack_ns"], 0.0412)
        self.assertEqual(values["hold_slack_ns"], 0.1153)

    def test_worst_at_the_fast_corner(self):
        values = run.timing_figures(case("flow_timing_fast_worse.log"))
        self.assertEqual(values["setup_slack_ns"], -0.5)
        self.assertEqual(values["hold_slack_ns"], 0.08)

    def test_worst_of_both_orders(self):
        self.assertEqual(run.worst([0.2, -0.1]), -0.1)
        self.assertEqual(run.worst([-0.1, 0.2]), -0.1)

    def test_garbled_value_fails(self):
        with self.assertRaises(run.FlowError):
            run.timing_figures(case("flow_timing_garbled.log"))

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(run.FlowError):
            run.timing_figures(case("flow_timing_unconstrained.log"))

    def test_cut_report_fails(self):
        with self.assertRaises(run.FlowError):
            run.timing_figures(case("flow_timing_cut.log"))

    def test_empty_report_fails(self):
        with self.assertRaises(run.FlowError):
            run.timing_figures("")

    def test_missing_report_fails(self):
        with self.assertRaises(run.FlowError):
            run.read(CASES / "flow_timing_missing.log")

    def test_nothing_to_take_the_worst_of(self):
        with self.assertRaises(run.FlowError):
            run.worst([])


class RouteReport(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(run.route_violations(case("flow_route.json")), 3)

    def test_count_missing_fails(self):
        with self.assertRaises(run.FlowError):
            run.route_violations(case("flow_route_without_count.json"))

    def test_garbled_metrics_fail(self):
        with self.assertRaises(run.FlowError):
            run.route_violations(case("flow_route.json")[:40])


class PowerReport(unittest.TestCase):
    def test_known_energy(self):
        values = run.energy_figures(case("flow_power.log"), 3557.0)
        self.assertAlmostEqual(values["power_uw"], 2000.0)
        self.assertAlmostEqual(values["energy_pj"], 7114.0)

    def test_pins_without_activity_fail(self):
        with self.assertRaises(run.FlowError):
            run.energy_figures(case("flow_power_unannotated.log"), 3557.0)

    def test_report_without_annotation_fails(self):
        with self.assertRaises(run.FlowError):
            run.energy_figures("power_w = 0.002\n", 3557.0)

    def test_report_without_power_fails(self):
        with self.assertRaises(run.FlowError):
            run.energy_figures(case("flow_power.log").replace("power_w", "power"), 3557.0)


class ConversionReport(unittest.TestCase):
    def test_known_conversions(self):
        text = case("flow_conversions.log")
        self.assertEqual(run.prefixed(text, "uncorrected", run.CONVERSION_FIGURES),
                         {"flag": 0, "done_cycles": 435, "ref_count": 86})
        self.assertEqual(run.prefixed(text, "corrected", run.CONVERSION_FIGURES),
                         {"flag": 1, "done_cycles": 444, "ref_count": 86})
        self.assertEqual(run.prefixed(text, "corrected", ["conversion_ns"]), {"conversion_ns": 3557.0})
        self.assertEqual(run.figures(text, ["failures"]), {"failures": 0})

    def test_conversion_missing_fails(self):
        with self.assertRaises(run.FlowError):
            run.prefixed(case("flow_conversions.log"), "uncorrected", ["conversion_ns"])


if __name__ == "__main__":
    unittest.main()
