import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from core_runs import DRIVE, ENABLE_NS, LOADS, ROOT, environment, print_figures, schematic_view  # noqa: E402

# The reference ring runs as designed and again with only its fall starvers' gate lifted from vbn to vdd.
# The starvers' share of the fall is the part of the period's falling half that the lift takes away. Both
# runs are repeated with the starvers narrowed, to show what size would let them set the fall.

TEMPERATURES = [0, 100]
SETTLE_NS = 300.0
STOP_NS = 1500

# stage outputs in ring order, the last driving the first
RING = ["xcore.xref.n1", "xcore.xref.n2", "xcore.xref.n3", "xcore.xref.n4", "xcore.xref.n5", "xcore.xref.n6",
        "ref_out"]
# stage 4's starver, for its drain voltage against its saturation voltage
STARVER_DRAIN = "xcore.xref.pulldown_4"
STARVER_VDSAT = "@m.xcore.xref.xm18.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
MINIMUM_EDGES = 5
# The narrowed starvers copy N1 (W 9.12, L 2.69) at 1.03, the ratio at which the rise starvers copy P3.
# They are drawn as one finger because narrower fingers at this length fail the kit's BSIM4 parameter check.
NARROW_W = 6.23
# each case with the starvers on vbn against its copy with their gate on vdd
LIFTED = {"designed": "lifted", "narrowed": "narrowed_lifted"}
# the falling and rising halves must add up to the period measured on ref_out
PERIOD_TOLERANCE = 0.01

DECK = """reference ring fall with the starvers {case}
.include {header}
.include {netlist}
{views}
{drive}
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
{runs}
quit
.endc
.end
"""

RUN = """option temp={temperature}
tran 20p {stop}n 0 50p
wrdata {tag}.txt {saves}
destroy all"""


def ring_copy(text, name, width=None):
    # ref_osc as NAME with the gates of its fall starvers on a port of their own, starver_gate
    headers = re.findall(r"^\.subckt ref_osc .*$", text, flags=re.M)
    if len(headers) != 1:
        raise measure.MeasureError("ref_osc not found once in its netlist")
    starvers = {}

    def rename(match):
        device, drain, source, rest = match.groups()
        if not drain.startswith("pulldown_") or source != "vss":
            raise measure.MeasureError(f"{device} takes vbn on its gate but is no fall starver")
        starvers[drain] = device
        if width is not None:
            rest, widths = re.subn(r"\bW=\S+", f"W={width}", rest, flags=re.I)
            rest, fingers = re.subn(r"\bnf=\S+", "nf=1", rest, flags=re.I)
            if widths != 1 or fingers != 1:
                raise measure.MeasureError(f"{device}: width or fingers not found once")
        return f"{device} {drain} starver_gate {source} {rest}"

    text = re.sub(r"^(X\S+) (\S+) vbn (\S+) (.*)$", rename, text, flags=re.M | re.I)
    stages = set(re.findall(r"\b(pulldown_\d+)\b", text))
    if not starvers or set(starvers) != stages:
        raise measure.MeasureError(f"starvers on {sorted(starvers)} against stages {sorted(stages)}")
    return text.replace(headers[0], headers[0].replace(".subckt ref_osc ", f".subckt {name} ")
                        + " starver_gate"), list(starvers.values())


def core_copy(text, name, ring, gate):
    # the core's schematic view as NAME, its reference ring a copy RING with starver_gate on GATE
    text, count = re.subn(r"^(x\S+(?: \S+){6}) ref_osc\s*$", rf"\1 {gate} {ring}", text, flags=re.M)
    if count != 1:
        raise measure.MeasureError(f"{count} instances of ref_osc in the core's schematic view, need 1")
    text, count = re.subn(r"^\.subckt tripsense_core_schematic ", f".subckt {name} ", text, flags=re.M)
    if count != 1:
        raise measure.MeasureError("tripsense_core_schematic not found once in its schematic view")
    return text


def same_devices(first, second):
    # device lines of one subcircuit, joined with their continuations, in either case as SPICE reads them
    def devices(text):
        lines = re.sub(r"\n\+", " ", text).splitlines()
        return [" ".join(line.lower().split()) for line in lines if line and line[0] not in "*."]
    return devices(first) == devices(second)


def subcircuit(text, name):
    found = re.findall(rf"^\.subckt {name} .*?^\.ends", text, flags=re.M | re.S | re.I)
    if len(found) != 1:
        raise measure.MeasureError(f"{name} found {len(found)} times")
    return found[0]


def edge_delay(time, source, drain, level, start, rising):
    # mean delay from each input edge to the next opposite edge of the output
    inputs = measure.crossings(time, source, level, rising=rising)
    outputs = measure.crossings(time, drain, level, rising=not rising)
    inputs = inputs[inputs > start]
    following = np.searchsorted(outputs, inputs)
    kept = following < outputs.size
    delays = outputs[following[kept]] - inputs[kept]
    if delays.size < MINIMUM_EDGES:
        raise measure.MeasureError(f"{delays.size} stage edges after the settling, need {MINIMUM_EDGES}")
    # An output edge more than half a period after its input belongs to another input edge.
    half = np.diff(inputs).mean() / 2
    if delays.max() >= half:
        raise measure.MeasureError(f"stage delay {delays.max() * 1e9:.2f} ns is over half the period")
    return delays.mean()


def ring_halves(time, columns, nodes, level, start):
    # falling and rising halves of the period: sums of the stages' falling and rising delays
    fall = rise = 0.0
    for index, node in enumerate(nodes):
        source, drain = columns[nodes[index - 1]], columns[node]
        fall += edge_delay(time, source, drain, level, start, rising=True)
        rise += edge_delay(time, source, drain, level, start, rising=False)
    edges = measure.crossings(time, columns[nodes[-1]], level)
    period = measure.steady_period(edges[edges > start])
    if abs(fall + rise - period) > PERIOD_TOLERANCE * period:
        raise measure.MeasureError(f"stage delays add up to {(fall + rise) * 1e9:.3f} ns against a period of "
                                   f"{period * 1e9:.3f} ns")
    return fall, rise


def fall_share(designed_fall, lifted_fall):
    if not designed_fall > 0 or not lifted_fall > 0:
        raise measure.MeasureError("fall delay is not positive")
    return 1 - lifted_fall / designed_fall


def write_views(folder):
    # the designed schematic view and its copies, all from the netlists of this build
    designed = schematic_view(folder)
    source = (ROOT / "build" / "xschem" / "ref_osc.spice").read_text()
    lifted, starvers = ring_copy(source, "ref_osc_lifted")
    narrowed, _ = ring_copy(source, "ref_osc_narrowed", NARROW_W)
    view = designed.read_text()
    copies = {
        "lifted": lifted + core_copy(view, "tripsense_core_lifted", "ref_osc_lifted", "vdd"),
        "narrowed": narrowed + core_copy(view, "tripsense_core_narrowed", "ref_osc_narrowed", "vbn"),
        "narrowed_lifted": narrowed.replace("ref_osc_narrowed", "ref_osc_narrowed_lifted")
        + core_copy(view, "tripsense_core_narrowed_lifted", "ref_osc_narrowed_lifted", "vdd"),
    }
    views = {"designed": (designed, "tripsense_core_schematic")}
    for case, text in copies.items():
        path = folder / f"tripsense_core_{case}.spice"
        path.write_text(text)
        views[case] = (path, f"tripsense_core_{case}")
    return views, starvers


def simulate(folder, env, supply, case, views, core, saves):
    runs = "\n".join(RUN.format(temperature=temperature, stop=STOP_NS, tag=f"{case}_t{temperature}",
                                saves=" ".join(saves))
                     for temperature in TEMPERATURES)
    deck = folder / f"starver_{case}.sp"
    deck.write_text(DECK.format(case=case, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                views="\n".join(f".include {view}" for view in views),
                                drive=DRIVE.format(supply=supply), loads=LOADS.format(core=core, vss=0),
                                saves=" ".join(saves), runs=runs))
    for temperature in TEMPERATURES:
        (folder / f"{case}_t{temperature}.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    views, starvers = write_views(folder)
    print(f"fall starvers: {' '.join(starvers)}")

    # the designed case must run the same ref_osc that the copies were made from
    signoff_ring = subcircuit(Path(env["SIGNOFF_NETLIST"]).read_text(), "ref_osc")
    built_ring = subcircuit((ROOT / "build" / "xschem" / "ref_osc.spice").read_text(), "ref_osc")
    if not same_devices(signoff_ring, built_ring):
        raise SystemExit("ref_osc in the cell netlist differs from build/xschem/ref_osc.spice")

    # one ngspice a case, both temperatures in each
    nodes = [f"v({node})" for node in RING]
    drain = f"v({STARVER_DRAIN})"
    saves = {case: nodes + ([drain, STARVER_VDSAT] if case in LIFTED else []) for case in views}
    with ThreadPoolExecutor(max_workers=len(views)) as pool:
        codes = dict(zip(views, pool.map(
            lambda case: simulate(folder, env, supply, case, [views[case][0]], views[case][1], saves[case]), views)))
    failed = [case for case, code in codes.items() if code != 0]
    if failed:
        raise SystemExit(f"ngspice failed, see {' '.join(f'starver_{case}.log' for case in failed)}")

    start = (ENABLE_NS + SETTLE_NS) * 1e-9
    figures = {}
    periods = {}
    for temperature in TEMPERATURES:
        halves = {}
        for case in views:
            time, columns = measure.read_wrdata(folder / f"{case}_t{temperature}.txt", saves[case])
            halves[case] = ring_halves(time, columns, nodes, supply / 2, start)
            periods[case, temperature] = sum(halves[case])
            figures[f"{case}_fall_ns_{temperature}c"] = 1e9 * halves[case][0]
            figures[f"{case}_rise_ns_{temperature}c"] = 1e9 * halves[case][1]
            if case in LIFTED:
                settled = time > start
                figures[f"{case}_vds_peak_mv_{temperature}c"] = 1e3 * columns[drain][settled].max()
                figures[f"{case}_vdsat_mv_{temperature}c"] = 1e3 * columns[STARVER_VDSAT][settled].mean()
        for case, lifted in LIFTED.items():
            figures[f"{case}_fall_share_pct_{temperature}c"] = 100 * fall_share(halves[case][0], halves[lifted][0])
    for case in LIFTED:
        change = np.log(periods[case, TEMPERATURES[-1]] / periods[case, TEMPERATURES[0]])
        figures[f"{case}_period_tc_pct_per_c"] = 100 * change / (TEMPERATURES[-1] - TEMPERATURES[0])
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
