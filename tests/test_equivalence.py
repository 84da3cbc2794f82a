import importlib.util
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_equivalence", ROOT / "flow" / "equivalence.py")
equivalence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(equivalence)
FlowError = equivalence.FlowError


def case(name):
    return (CASES / name).read_text()


class Results(unittest.TestCase):
    def test_all_proven(self):
        values, unproven = equivalence.result_figures(case("equivalence_proven.log"),
                                                      case("equivalence_partitions.list"))
        self.assertEqual(values, {"unproven_outputs": 0, "proven_partitions": 3, "partitions": 3})
        self.assertEqual(unproven, [])

    def test_unproven_partition_counts_its_outputs(self):
        values, unproven = equivalence.result_figures(case("equivalence_unproven.log"),
                                                      case("equivalence_partitions.list"))
        self.assertEqual(values, {"unproven_outputs": 2, "proven_partitions": 2, "partitions": 3})
        self.assertEqual(unproven, ["tripsense_ctrl.reset_sync.1"])

    def test_outputs_per_partition(self):
        outputs = equivalence.partition_outputs(case("equivalence_partitions.list"))
        self.assertEqual(outputs, {"tripsense_ctrl.target_half.0": 15, "tripsense_ctrl.t_d_sync.0": 2,
                                   "tripsense_ctrl.reset_sync.1": 2})

    def test_log_without_summary_fails(self):
        with self.assertRaises(FlowError):
            equivalence.result_figures(case("equivalence_cut.log"), case("equivalence_partitions.list"))

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            equivalence.result_figures("", case("equivalence_partitions.list"))

    def test_empty_partition_list_fails(self):
        with self.assertRaises(FlowError):
            equivalence.result_figures(case("equivalence_proven.log"), "")

    def test_garbled_partition_line_fails(self):
        with self.assertRaises(FlowError):
            equivalence.partition_outputs("tripsense_ctrl tripsense_ctrl.busy xbits busy[0]\n")

    def test_garbled_verdict_fails(self):
        log = case("equivalence_proven.log").replace("using strategy 'pdr'", "using strategy pdr")
        with self.assertRaises(FlowError):
            equivalence.result_figures(log, case("equivalence_partitions.list"))

    def test_summary_against_last_strategy(self):
        log = case("equivalence_proven.log").replace(
            "Successfully proved equivalence of partition tripsense_ctrl.reset_sync.1",
            "Failed to prove equivalence of partition tripsense_ctrl.reset_sync.1")
        with self.assertRaises(FlowError):
            equivalence.result_figures(log, case("equivalence_partitions.list"))

    def test_verdict_on_unknown_partition_fails(self):
        log = case("equivalence_proven.log").replace("reset_sync.1", "reset_sync.2")
        with self.assertRaises(FlowError):
            equivalence.result_figures(log, case("equivalence_partitions.list"))


class Netlist(unittest.TestCase):
    def test_flops_by_register(self):
        flops = equivalence.flop_registers(case("equivalence_netlist.v"))
        self.assertEqual(flops, [("reset_sync", "reset_sync[0]"), ("reset_sync", "reset_sync[1]"),
                                 ("busy", "busy"), ("state", "state[4]")])

    def test_register_with_bits_the_rtl_lacks(self):
        flops = equivalence.flop_registers(case("equivalence_netlist.v"))
        gold = {"reset_sync[0]", "reset_sync[1]", "busy", "state[0]", "state[1]", "state[2]"}
        self.assertEqual(equivalence.recoded_registers(flops, gold), ["state"])

    def test_clock_gate_inputs(self):
        gates = equivalence.clock_gates(case("equivalence_netlist.v"))
        self.assertEqual(gates, {"fall_high_gate": {"GATE": "_1246_", "CLK": "_0475_"}})

    def test_netlist_without_flops_fails(self):
        with self.assertRaises(FlowError):
            equivalence.flop_registers("module tripsense_ctrl();\nendmodule\n")


class Patch(unittest.TestCase):
    def test_test_bug_applies_once(self):
        text = equivalence.apply_patch(case("equivalence_netlist.v"), case("equivalence_gate.patch"))
        self.assertIn("    .Q(reset_n),\n    .RESET_B(start)\n", text)
        self.assertEqual(text.count("RESET_B(rst_n)"), 1)

    def test_missing_lines_fail(self):
        netlist = case("equivalence_netlist.v").replace(".Q(reset_n)", ".Q(_0419_)")
        with self.assertRaises(FlowError):
            equivalence.apply_patch(netlist, case("equivalence_gate.patch"))

    def test_repeated_lines_fail(self):
        netlist = case("equivalence_netlist.v")
        with self.assertRaises(FlowError):
            equivalence.apply_patch(netlist + netlist, case("equivalence_gate.patch"))

    def test_patch_without_hunk_fails(self):
        with self.assertRaises(FlowError):
            equivalence.apply_patch(case("equivalence_netlist.v"), "Deliberate test bug.\n")


# Yosys's functions of a few kit cells from the Liberty, proven against
# references written by hand.
class LibertyCells(unittest.TestCase):
    def prove(self, reference, cell):
        script = f"""
read_liberty -ignore_miss_func {equivalence.TYPICAL}
read_verilog {CASES / 'equivalence_cells.v'}
proc
clk2fflogic
miter -equiv -flatten -make_assert -ignore_gold_x {reference} {cell} miter
hierarchy -top miter
sat -verify -prove-asserts -tempinduct -set-init-undef -set-def-inputs -seq 1 -maxsteps 6 miter
"""
        with tempfile.TemporaryDirectory() as work:
            path = Path(work) / "cell.ys"
            path.write_text(script)
            result = subprocess.run(["yosys", "-q", "-s", str(path)], capture_output=True, text=True,
                                    env=dict(os.environ, TMPDIR="/tmp"))
        if result.returncode == 0:
            return True
        # anything but a failed proof is a broken check, not a wrong cell
        self.assertIn("proof did fail", result.stdout + result.stderr)
        return False

    def test_combinational_cells(self):
        self.assertTrue(self.prove("reference_a21oi", "sky130_fd_sc_hd__a21oi_1"))
        self.assertTrue(self.prove("reference_mux2i", "sky130_fd_sc_hd__mux2i_1"))

    def test_flops(self):
        self.assertTrue(self.prove("reference_dfrtn", "sky130_fd_sc_hd__dfrtn_1"))
        self.assertTrue(self.prove("reference_dfbbp", "sky130_fd_sc_hd__dfbbp_1"))

    def test_wrong_references_fail(self):
        self.assertFalse(self.prove("wrong_dfrtn", "sky130_fd_sc_hd__dfrtn_1"))
        self.assertFalse(self.prove("wrong_dfbbp", "sky130_fd_sc_hd__dfbbp_1"))


if __name__ == "__main__":
    unittest.main()
