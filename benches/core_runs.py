import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ENABLE_NS = 144.0
CLOCKS = ["v(sense_clk)", "v(ref_clk)"]

DRIVE = """
vdd vdd 0 {supply}
vdig vdig 0 {supply}
vbias_source bias_source 0 pwl(0 0 48n 0 48.2n {supply})
vring_source ring_source 0 pwl(0 0 144n 0 144.2n {supply})
rbias_source bias_source bias_drive 200
rring_source ring_source ring_drive 200
xbias_driver bias_drive 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_driver ring_drive 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_driver ring_drive 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2
"""

# the core with the ring clock buffers of the level above on its rails, and the counters' loads
LOADS = """
xcore sense_en ref_en bias_en sense_out ref_out vdd {vss} {core}
xsense_buffer sense_out {vss} {vss} vdd vdd sense_clk sky130_fd_sc_hd__clkbuf_2
xref_buffer ref_out {vss} {vss} vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_2
cwire_sense_clk sense_clk {vss} 6f
cwire_ref_clk ref_clk {vss} 6f
xsense_load sense_clk 0 0 vdig vdig sense_load sky130_fd_sc_hd__clkbuf_4
xref_load ref_clk 0 0 vdig vdig ref_load sky130_fd_sc_hd__clkbuf_4
"""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


# diode overdrives against the devices' own thresholds, with the bias settled and the rings at rest
# The thresholds are probed by schematic device name, so this stays on a bench that runs the schematic.
BIAS_SAVES = """save v(xcore.vbp) v(xcore.vbn) v(xcore.xbias.p1_drain) v(xcore.xbias.n1_source)
save @m.xcore.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vth]"""

BIAS_MEASURES = """meas tran vbn_on avg v(xcore.vbn) from=110n to=142n
meas tran vbp_on avg v(xcore.vbp) from=110n to=142n
meas tran p1_drain_on avg v(xcore.xbias.p1_drain) from=110n to=142n
meas tran n1_source_on avg v(xcore.xbias.n1_source) from=110n to=142n
meas tran p1_vth avg @m.xcore.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt[vth] from=110n to=142n
meas tran n1_vth avg @m.xcore.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] from=110n to=142n
meas tran p3_vth avg @m.xcore.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vth] from=110n to=142n
let p1_overdrive_mv = 1e3*({supply} - p1_drain_on - abs(p1_vth))
let n1_overdrive_mv = 1e3*(vbn_on - n1_source_on - abs(n1_vth))
let p3_overdrive_mv = 1e3*({supply} - vbp_on - abs(p3_vth))
print p1_overdrive_mv n1_overdrive_mv p3_overdrive_mv > {tag}_bias.txt"""

OVERDRIVES = ["p1_overdrive_mv", "n1_overdrive_mv", "p3_overdrive_mv"]


def schematic_view(folder):
    # the schematic view under its own name, so that it can run beside the extracted core
    text = (ROOT / "build" / "spice" / "tripsense_core_schematic.spice").read_text()
    if text.count(".subckt tripsense_core ") != 1:
        raise SystemExit("tripsense_core not found once in its schematic view")
    path = Path(folder) / "tripsense_core_schematic.spice"
    path.write_text(text.replace(".subckt tripsense_core ", ".subckt tripsense_core_schematic "))
    return path


def core_deck(title, supply, runs, stop_ns, header, netlist, bias=False, view="schematic", folder=".", probes=()):
    # runs: list of (tag, temperature) at one supply, in one ngspice session
    # view: "schematic" with estimated wire loads, or "extracted" from the listed cells' netlist
    lines = [title, f".include {header}", f".include {netlist}"]
    core = "tripsense_core"
    if view == "schematic":
        lines.append(f".include {schematic_view(folder)}")
        core = "tripsense_core_schematic"
    lines.append(DRIVE.format(supply=supply))
    lines.append(LOADS.format(core=core, vss=0))
    written = " ".join(CLOCKS + [f"v({probe})" for probe in probes])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {written}"]
    if bias:
        lines.append(BIAS_SAVES)
    for tag, temperature in runs:
        lines += [f"option temp={temperature}", f"tran 50p {stop_ns}n", f"wrdata {tag}.txt {written}"]
        if bias:
            lines.append(BIAS_MEASURES.format(supply=supply, tag=tag))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate_core(title, runs, stop_ns, env, bias=False, view="schematic", probes=()):
    # runs: list of (tag, supply, temperature), one ngspice session a supply, each run written to TAG.txt
    folder = Path(env["SIGNOFF_DIR"])
    supplies = sorted({supply for _, supply, _ in runs})
    for index, supply in enumerate(supplies):
        group = [(tag, temperature) for tag, volts, temperature in runs if volts == supply]
        deck = folder / f"{title.split()[0]}_{view}_{index}.sp"
        deck.write_text(core_deck(title, supply, group, stop_ns, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                  bias, view, folder, probes))
        for tag, _ in group:
            (folder / f"{tag}.txt").unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SystemExit(f"ngspice failed ({result.returncode}), see {deck.stem}.log")


def ring_edges(folder, tag, supply):
    # rising edges of both ring clocks after the enables, from a run of simulate_core
    time, columns = measure.read_wrdata(Path(folder) / f"{tag}.txt", CLOCKS)
    start = ENABLE_NS * 1e-9
    return [measure.edges_after(time, columns[name], supply / 2, start) for name in CLOCKS]


def run_core(title, runs, stop_ns, env, bias=False, view="schematic"):
    # runs: list of (tag, supply, temperature); with bias, each run also prints its overdrives
    simulate_core(title, runs, stop_ns, env, bias, view)
    periods = {}
    for tag, volts, _ in runs:
        sense, reference = ring_edges(env["SIGNOFF_DIR"], tag, volts)
        periods[tag] = (measure.steady_period(sense), measure.steady_period(reference))
    return periods


def read_overdrives(runs, env):
    folder = Path(env["SIGNOFF_DIR"])
    return {tag: measure.read_printed(folder / f"{tag}_bias.txt", OVERDRIVES) for tag, _, _ in runs}


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
