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
    # the corner's name and the mismatch seed where signoff sets them
    return {name: os.environ[name] for name in names + ["SIGNOFF_CORNER", "SIGNOFF_SEED"] if name in os.environ}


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
        run_session(core_deck(title, supply, group, stop_ns, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                              bias, view, folder, probes), f"{title.split()[0]}_{view}_{index}", folder,
                    [tag for tag, _ in group])


def ring_edges(folder, tag, supply):
    # rising edges of both ring clocks after the enables, from a run of simulate_core
    time, columns = measure.read_wrdata(Path(folder) / f"{tag}.txt", CLOCKS)
    start = ENABLE_NS * 1e-9
    return [measure.edges_after(time, columns[name], supply / 2, start) for name in CLOCKS]


# Free-running runs give each ring its period where the other cannot pull it: the reference ring runs
# alone from a start as in RUN, 96 ns after bias_en, then stops, and the sensing ring runs alone after it.
# The bias stays on throughout. Each ring keeps the offset of its first edges from its own enable.
FREE_DRIVE = """
vdd vdd 0 {supply}
vdig vdig 0 {supply}
vbias_source bias_source 0 pwl(0 0 48n 0 48.2n {supply})
vref_source ref_source 0 pwl(0 0 {ref_start}n 0 {ref_rise}n {supply} {ref_stop}n {supply} {ref_fall}n 0)
vsense_source sense_source 0 pwl(0 0 {sense_start}n 0 {sense_rise}n {supply})
rbias_source bias_source bias_drive 200
rref_source ref_source ref_drive 200
rsense_source sense_source sense_drive 200
xbias_driver bias_drive 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_driver sense_drive 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_driver ref_drive 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2
"""
ENABLES = ["v(sense_en)", "v(ref_en)"]
FREE_EDGES = 14
GAP_NS = 50.0
FREE_STEP_PS = 100

# windows of a first run, long enough for FREE_EDGES periods of either ring at the slowest corner
# (about 90 ns a reference period and 35 ns a sensing period at ss and 1.62 V)
FIRST_WINDOWS_NS = (1500.0, 600.0)

# The later runs of a sweep take their windows from the first, at its lowest temperature, where the
# reference period is longest. The sensing period grows by about a fifth over 100 C, so its window
# allows for two fifths, and a run left short of edges stops the bench.
REF_ALLOWANCE = 1.1
SENSE_ALLOWANCE = 1.4


def free_drive(supply, ref_start, ref_stop, sense_start):
    # enables of the free-running runs; a ring held at rest starts after the run's end
    times = {"ref_start": ref_start, "ref_rise": ref_start + 0.2, "ref_stop": ref_stop, "ref_fall": ref_stop + 0.2,
             "sense_start": sense_start, "sense_rise": sense_start + 0.2}
    return FREE_DRIVE.format(supply=supply, **{name: f"{value:.1f}" for name, value in times.items()})


def free_deck(title, supply, runs, windows, header, netlist, view="extracted", folder=".", probes=()):
    # runs: list of (tag, temperature) in one ngspice session; windows: (reference, sensing) in ns
    ref_ns, sense_ns = windows
    ref_stop = ENABLE_NS + ref_ns
    sense_start = ref_stop + GAP_NS
    lines = [title, f".include {header}", f".include {netlist}"]
    core = "tripsense_core"
    if view == "schematic":
        lines.append(f".include {schematic_view(folder)}")
        core = "tripsense_core_schematic"
    lines.append(free_drive(supply, ENABLE_NS, ref_stop, sense_start))
    lines.append(LOADS.format(core=core, vss=0))
    written = " ".join(CLOCKS + ENABLES + [f"v({probe})" for probe in probes])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {written}"]
    for tag, temperature in runs:
        lines += [f"option temp={temperature}", f"tran {FREE_STEP_PS}p {sense_start + sense_ns:.1f}n",
                  f"wrdata {tag}.txt {written}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_session(deck_text, name, folder, tags):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    for tag in tags:
        (folder / f"{tag}.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed ({result.returncode}), see {name}.log")


def enable_edges(time, signal, half, rising, tag, name):
    found = measure.crossings(time, signal, half, rising)
    if found.size != 1:
        raise measure.MeasureError(f"{tag}: {name} {'rises' if rising else 'falls'} {found.size} times, once expected")
    return float(found[0])


def free_edges(folder, tag, supply):
    """Rising clock edges of each ring in its own window and the time of its enable, from a free-running run.

    The reference ring's window closes as ref_en falls, because the wave still in the ring gives one
    more edge at no steady time.
    """
    time, columns = measure.read_wrdata(Path(folder) / f"{tag}.txt", CLOCKS + ENABLES)
    half = supply / 2
    sense_enable = enable_edges(time, columns["v(sense_en)"], half, True, tag, "sense_en")
    ref_enable = enable_edges(time, columns["v(ref_en)"], half, True, tag, "ref_en")
    ref_stop = enable_edges(time, columns["v(ref_en)"], half, False, tag, "ref_en")
    if not ref_enable < ref_stop < sense_enable:
        raise measure.MeasureError(f"{tag}: the reference ring's window does not end before the sensing ring starts")
    sense = measure.edges_after(time, columns["v(sense_clk)"], half, sense_enable)
    reference = measure.edges_after(time, columns["v(ref_clk)"], half, ref_enable)
    reference = reference[reference < ref_stop]
    for ring, edges in (("sensing", sense), ("reference", reference)):
        if edges.size < FREE_EDGES:
            raise measure.MeasureError(f"{tag}: {edges.size} {ring} edges in its window, need {FREE_EDGES}")
    return sense, reference, sense_enable, ref_enable


def sense_falls(folder, tag, supply, sense_enable):
    """Falling clock edges of the sensing ring after its enable, from a free-running run."""
    time, columns = measure.read_wrdata(Path(folder) / f"{tag}.txt", ["v(sense_clk)"])
    falls = measure.crossings(time, columns["v(sense_clk)"], supply / 2, rising=False)
    falls = falls[falls > sense_enable]
    if falls.size < FREE_EDGES:
        raise measure.MeasureError(f"{tag}: {falls.size} sensing falls in its window, need {FREE_EDGES}")
    return falls


def windows_from(sense, reference, sense_enable, ref_enable):
    # windows for FREE_EDGES periods and a half, with the allowances, from one run's edges
    sense_period = measure.steady_period(sense)
    ref_period = measure.steady_period(reference)
    ref_ns = (reference[0] - ref_enable + (FREE_EDGES + 0.5) * ref_period * REF_ALLOWANCE) * 1e9
    sense_ns = (sense[0] - sense_enable + (FREE_EDGES + 0.5) * sense_period * SENSE_ALLOWANCE) * 1e9
    return ref_ns, sense_ns


def simulate_free(title, runs, env, view="extracted", probes=()):
    """Free-running runs of the core, TAG.txt each; runs: list of (tag, supply, temperature).

    At each supply the lowest temperature runs first with FIRST_WINDOWS_NS, and the others share
    one session with windows sized from it. Returns {tag: (sense, reference, sense_enable, ref_enable)}.
    """
    folder = Path(env["SIGNOFF_DIR"])
    stem = title.split()[0]
    found = {}
    for index, supply in enumerate(sorted({supply for _, supply, _ in runs})):
        group = sorted([(temperature, tag) for tag, volts, temperature in runs if volts == supply])
        (first_temperature, first_tag), rest = group[0], group[1:]
        run_session(free_deck(title, supply, [(first_tag, first_temperature)], FIRST_WINDOWS_NS,
                              env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], view, folder, probes),
                    f"{stem}_free_{index}_first", folder, [first_tag])
        found[first_tag] = free_edges(folder, first_tag, supply)
        if rest:
            windows = windows_from(*found[first_tag])
            run_session(free_deck(title, supply, [(tag, temperature) for temperature, tag in rest], windows,
                                  env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], view, folder, probes),
                        f"{stem}_free_{index}_rest", folder, [tag for _, tag in rest])
            for _, tag in rest:
                found[tag] = free_edges(folder, tag, supply)
    return found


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
