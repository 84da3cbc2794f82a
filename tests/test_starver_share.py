import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))
import measure  # noqa: E402
import starver_share  # noqa: E402

RING = """.subckt ref_osc en vbp vbn out vdd vss
XM1 pullup_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.58 W=7.13 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XM5 gate_stack en pulldown_1 vss sky130_fd_pr__nfet_01v8 L=0.26 W=1.28 nf=1
XM6 pulldown_1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.78 W=22.19 nf=4
XM9 out n1 pulldown_2 vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.64 nf=1
XM10 pulldown_2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.78 W=22.19 nf=4
.ends
"""

CORE = """.subckt tripsense_core_schematic sense_en ref_en bias_en sense_out ref_out vdd vss
xbias bias_en vbp vbn vdd vss tc_bias
xref ref_en vbp vbn ref_out vdd vss ref_osc
cwire_vbn vbn vss 83.0f
.ends
"""


def ring_waves(falls, rises, periods=12, slew=0.3e-9, step=5e-12):
    # the last node rises at zero, each stage then turns its input's edge over after its own delay
    stages = len(falls)
    toggles = [[] for _ in range(stages)]
    time, rising = 0.0, True
    for _ in range(2 * periods):
        for index in range(stages):
            time += falls[index] if rising else rises[index]
            rising = not rising
            toggles[index].append((time, rising))
    grid = np.arange(-2e-9, time, step)
    columns = {}
    for index, edges in enumerate(toggles):
        points = [(-1.0, 0.0 if edges[0][1] else 1.8)]
        for edge, up in edges:
            points += [(edge - slew / 2, 0.0 if up else 1.8), (edge + slew / 2, 1.8 if up else 0.0)]
        columns[f"n{index + 1}"] = np.interp(grid, *zip(*points))
    return grid, columns


class Halves(unittest.TestCase):
    falls = [3.1e-9, 2.0e-9, 2.1e-9, 2.2e-9, 2.3e-9, 2.4e-9, 2.5e-9]
    rises = [6.0e-9, 5.1e-9, 5.2e-9, 5.3e-9, 5.4e-9, 5.5e-9, 5.6e-9]
    nodes = [f"n{index}" for index in range(1, 8)]

    def test_known_ring(self):
        time, columns = ring_waves(self.falls, self.rises)
        fall, rise = starver_share.ring_halves(time, columns, self.nodes, 0.9, 20e-9)
        self.assertAlmostEqual(fall / sum(self.falls), 1.0, places=3)
        self.assertAlmostEqual(rise / sum(self.rises), 1.0, places=3)

    def test_halves_follow_the_edges(self):
        time, columns = ring_waves(self.rises, self.falls)
        fall, rise = starver_share.ring_halves(time, columns, self.nodes, 0.9, 20e-9)
        self.assertAlmostEqual(fall / sum(self.rises), 1.0, places=3)
        self.assertAlmostEqual(rise / sum(self.falls), 1.0, places=3)

    def test_reversed_ring_fails(self):
        time, columns = ring_waves(self.falls, self.rises)
        with self.assertRaises(measure.MeasureError):
            starver_share.ring_halves(time, columns, self.nodes[::-1], 0.9, 20e-9)

    def test_too_short_fails(self):
        time, columns = ring_waves(self.falls, self.rises, periods=3)
        with self.assertRaises(measure.MeasureError):
            starver_share.ring_halves(time, columns, self.nodes, 0.9, 20e-9)

    def test_missing_column_fails(self):
        time, columns = ring_waves(self.falls, self.rises, periods=2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "designed_t0.txt"
            rows = np.column_stack([time] + [columns[node] for node in self.nodes[:-1]])
            header = " ".join(["time"] + [f"v({node})" for node in self.nodes[:-1]])
            np.savetxt(path, rows, header=header, comments="")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, [f"v({node})" for node in self.nodes])


class Share(unittest.TestCase):
    def test_share_of_a_known_fall(self):
        self.assertAlmostEqual(starver_share.fall_share(10e-9, 4e-9), 0.6)

    def test_faster_designed_fall_is_negative(self):
        self.assertAlmostEqual(starver_share.fall_share(4e-9, 5e-9), -0.25)

    def test_zero_fall_fails(self):
        with self.assertRaises(measure.MeasureError):
            starver_share.fall_share(0.0, 4e-9)


class Copies(unittest.TestCase):
    def test_starvers_move_to_their_own_port(self):
        text, starvers = starver_share.ring_copy(RING, "ref_osc_lifted")
        self.assertEqual(starvers, ["XM6", "XM10"])
        self.assertIn(".subckt ref_osc_lifted en vbp vbn out vdd vss starver_gate\n", text)
        self.assertIn("XM6 pulldown_1 starver_gate vss vss sky130_fd_pr__nfet_01v8_lvt L=1.78", text)
        self.assertIn("XM10 pulldown_2 starver_gate vss vss", text)
        self.assertNotIn(" vbn vss vss", text)
        self.assertIn("XM5 gate_stack en pulldown_1 vss", text)

    def test_narrowed_starvers_take_one_finger(self):
        text, _ = starver_share.ring_copy(RING, "ref_osc_narrowed", 6.23)
        self.assertIn(".subckt ref_osc_narrowed en vbp vbn out vdd vss starver_gate\n", text)
        self.assertIn("XM6 pulldown_1 starver_gate vss vss sky130_fd_pr__nfet_01v8_lvt L=1.78 W=6.23 nf=1\n", text)
        self.assertIn("XM1 pullup_1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.58 W=7.13 nf=2 ", text)
        self.assertIn("XM9 out n1 pulldown_2 vss sky130_fd_pr__nfet_01v8 L=0.26 W=0.64 nf=1\n", text)

    def test_core_gate_on_vbn(self):
        text = starver_share.core_copy(CORE, "tripsense_core_narrowed", "ref_osc_narrowed", "vbn")
        self.assertIn("xref ref_en vbp vbn ref_out vdd vss vbn ref_osc_narrowed\n", text)

    def test_other_device_on_vbn_fails(self):
        with self.assertRaises(measure.MeasureError):
            starver_share.ring_copy(RING.replace("XM9 out n1 pulldown_2", "XM9 out vbn pulldown_2"), "ref_osc_lifted")

    def test_stage_without_starver_fails(self):
        with self.assertRaises(measure.MeasureError):
            starver_share.ring_copy(RING.replace("XM10 pulldown_2 vbn", "XM10 pulldown_2 vdd"), "ref_osc_lifted")

    def test_missing_ring_fails(self):
        with self.assertRaises(measure.MeasureError):
            starver_share.ring_copy(RING.replace(".subckt ref_osc ", ".subckt sense_osc "), "ref_osc_lifted")

    def test_core_instance_is_replaced(self):
        text = starver_share.core_copy(CORE, "tripsense_core_lifted", "ref_osc_lifted", "vdd")
        self.assertIn("xref ref_en vbp vbn ref_out vdd vss vdd ref_osc_lifted\n", text)
        self.assertIn(".subckt tripsense_core_lifted ", text)
        self.assertIn("xbias bias_en vbp vbn vdd vss tc_bias\n", text)

    def test_core_without_ring_fails(self):
        with self.assertRaises(measure.MeasureError):
            starver_share.core_copy(CORE.replace(" ref_osc\n", " sense_osc\n"), "tripsense_core_lifted",
                                    "ref_osc_lifted", "vdd")

    def test_device_lines_compare(self):
        self.assertTrue(starver_share.same_devices(RING, "* comment\n" + RING.replace(" L=1.78", "  l=1.78")))
        self.assertFalse(starver_share.same_devices(RING, RING.replace("W=22.19", "W=11.1")))


if __name__ == "__main__":
    unittest.main()
