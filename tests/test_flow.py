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

    def test_antenna_diodes_alone_may_lack_activity(self):
        values = run.energy_figures(case("flow_power_diodes.log"), 3557.0)
        self.assertAlmostEqual(values["energy_pj"], 7114.0)

    def test_other_pins_without_activity_fail(self):
        text = case("flow_power_diodes.log")
        with self.assertRaises(run.FlowError):
            run.energy_figures(text.replace("\n ANTENNA_2/DIODE\n", "\n count_gate/GATE\n"), 3557.0)
        with self.assertRaises(run.FlowError):
            run.energy_figures(text.replace("\n ANTENNA_2/DIODE\n", "\n"), 3557.0)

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

    def test_idle_stretch(self):
        text = case("flow_idle.log")
        self.assertEqual(run.prefixed(text, "idle", ["idle_ns"]), {"idle_ns": 1000.0})
        self.assertEqual(run.figures(text, ["failures"]), {"failures": 0})

    def test_idle_stretch_missing_fails(self):
        with self.assertRaises(run.FlowError):
            run.prefixed(case("flow_conversions.log"), "idle", ["idle_ns"])


class GroupEnergy(unittest.TestCase):
    def test_known_groups(self):
        values = run.group_energies(case("flow_groups.log"), 4000.0)
        expected = {"settings": 20.0, "state": 80.0, "count": 60.0, "burst": 150.0,
                    "synchronisers": 40.0, "sense_counters": 32.0, "reference_counters": 24.0,
                    "clock_tree": 1400.0, "rest": 240.0}
        for group, energy in expected.items():
            self.assertAlmostEqual(values[f"energy_{group}_pj"], energy, places=4, msg=group)
        self.assertEqual(values["rest_flops"], 1)

    def test_groups_add_up_to_the_total(self):
        text = case("flow_groups.log")
        values = run.group_energies(text, 4000.0)
        total = run.energy_figures(text, 4000.0)["energy_pj"]
        self.assertAlmostEqual(total, 2046.0, places=4)
        self.assertAlmostEqual(sum(value for name, value in values.items() if name.startswith("energy_")),
                               total, places=4)

    def test_missing_group_fails(self):
        with self.assertRaisesRegex(run.FlowError, "count"):
            run.group_energies(case("flow_groups_without_count.log"), 4000.0)

    def test_garbled_line_fails(self):
        with self.assertRaises(run.FlowError):
            run.group_energies(case("flow_groups_garbled.log"), 4000.0)

    def test_unreadable_power_fails(self):
        text = case("flow_groups.log").replace("4e-05 0 0 _1234_", "nan 0 0 _1234_")
        with self.assertRaises(run.FlowError):
            run.group_energies(text, 4000.0)

    def test_total_other_than_the_groups_fails(self):
        text = case("flow_groups.log").replace("power_w = 0.0005115", "power_w = 0.000512")
        with self.assertRaises(run.FlowError):
            run.group_energies(text, 4000.0)

    def test_clock_tree_other_than_report_power_fails(self):
        text = case("flow_groups.log").replace("clock_power_w = 0.0004", "clock_power_w = 0.0008")
        with self.assertRaises(run.FlowError):
            run.group_energies(text, 4000.0)

    def test_report_without_instances_fails(self):
        lines = [line for line in case("flow_groups.log").splitlines() if not line.startswith("instance_power")]
        with self.assertRaises(run.FlowError):
            run.group_energies("\n".join(lines), 4000.0)

    def test_register_name_whole(self):
        pattern = run.register_pattern(("state", "step"))
        for name in ("state[0]$_DFF_PN1_", "step$_DFFE_PN0P_", "state"):
            self.assertIsNotNone(pattern.match(name), name)
        for name in ("state_gate", "steps[0]$_DFF_PN0_", "dividend_sum\\ALU_52/_12_", "_state_1_"):
            self.assertIsNone(pattern.match(name), name)


class ClockGateCount(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(run.clock_gate_figures(case("flow_cts.log"), case("flow_clock_gates.log")),
                         {"clock_gates_clk": 3, "clock_gates_sense_clk": 1, "clock_gates_ref_clk": 2,
                          "clock_gates_outside_cts": 1})

    def test_no_clock_gate(self):
        self.assertEqual(run.clock_gate_figures(case("flow_cts.log"), case("flow_timing.log")),
                         {"clock_gates_clk": 0, "clock_gates_sense_clk": 0, "clock_gates_ref_clk": 0,
                          "clock_gates_outside_cts": 0})

    def test_nets_other_than_counted_fail(self):
        text = case("flow_cts.log").replace("found 11 clock nets", "found 12 clock nets")
        with self.assertRaises(run.FlowError):
            run.clock_gate_figures(text, case("flow_clock_gates.log"))

    def test_missing_clock_fails(self):
        lines = [line for line in case("flow_cts.log").splitlines() if "sense_clk" not in line]
        text = "\n".join(lines).replace("found 11 clock nets", "found 10 clock nets")
        with self.assertRaisesRegex(run.FlowError, "sense_clk"):
            run.clock_gate_figures(text, case("flow_clock_gates.log"))

    def test_log_without_count_fails(self):
        lines = [line for line in case("flow_cts.log").splitlines() if "CTS-0008" not in line]
        with self.assertRaises(run.FlowError):
            run.clock_gate_figures("\n".join(lines), case("flow_clock_gates.log"))

    def test_garbled_cts_line_fails(self):
        text = case("flow_cts.log").replace('Clock net "clk_state" has 40 sinks.', 'Clock net "clk_state" has')
        with self.assertRaises(run.FlowError):
            run.clock_gate_figures(text, case("flow_clock_gates.log"))

    def test_garbled_gate_fails(self):
        text = case("flow_clock_gates.log").replace("clk_state state_gate", "clk_state")
        with self.assertRaises(run.FlowError):
            run.clock_gate_figures(case("flow_cts.log"), text)

    def test_missing_log_fails(self):
        with self.assertRaises(run.FlowError):
            run.read(CASES / "flow_cts_missing.log")


if __name__ == "__main__":
    unittest.main()
