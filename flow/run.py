import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flow"
ORFS = BUILD / "orfs"
RESULTS = ORFS / "results" / "sky130hd" / "tripsense_ctrl" / "base"
LOGS = ORFS / "logs" / "sky130hd" / "tripsense_ctrl" / "base"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CELL_MODELS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
BENCH_SCOPE = "tripsense_ctrl_gate_tb/dut"
CONVERSION_FIGURES = ("flag", "done_cycles", "ref_count")

TIMING_TCL = """
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
  puts "setup_slack_$corner = [sta::worst_slack -scene $corner -max]"
  puts "hold_slack_$corner = [sta::worst_slack -scene $corner -min]"
}}
set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts "area_um2 = [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}]"
puts "cell_area_um2 = [expr {{[rsz::design_area] * 1e12}}]"
"""

POWER_TCL = """
read_liberty {typical}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {vcd}
report_activity_annotation
puts "power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
"""


class FlowError(Exception):
    pass


# reports

def figures(text, names):
    """The finite value of each name from its last 'name = number' line."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(?:\w+: )?(\w+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise FlowError(f"no {name} in the report")
        try:
            value = float(found[name])
        except ValueError:
            raise FlowError(f"{name} reads {found[name]!r}") from None
        # a slack of no constrained path reads as a huge or infinite value
        if not math.isfinite(value) or abs(value) > 1e9:
            raise FlowError(f"{name} reads {found[name]!r}")
        values[name] = value
    return values


def prefixed(text, prefix, names):
    """Figures printed on lines that begin with 'prefix: '."""
    lines = [line[len(prefix) + 2:] for line in text.splitlines() if line.startswith(prefix + ": ")]
    return figures("\n".join(lines), names)


def timing_figures(text):
    names = ("setup_slack_slow", "setup_slack_fast", "hold_slack_slow", "hold_slack_fast",
             "area_um2", "cell_area_um2")
    values = figures(text, names)
    values["setup_slack_ns"] = worst([values["setup_slack_slow"], values["setup_slack_fast"]])
    values["hold_slack_ns"] = worst([values["hold_slack_slow"], values["hold_slack_fast"]])
    return values


def route_violations(metrics_text):
    try:
        value = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("no router violations in the route metrics") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"router violations read {value!r}")
    return value


def worst(values):
    if not values:
        raise FlowError("no value to take the worst of")
    return min(values)


# tools

def run(command, log, cwd=ROOT, env=None):
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise FlowError(f"{command[0]} did not run: {error}") from None
    text = Path(log).read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} failed, see {log}\n{tail}")
    return text


def present(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def read(path):
    return Path(present(path)).read_text(errors="replace")


def openroad(script, name):
    path = BUILD / f"{name}.tcl"
    path.write_text(script)
    return run(["openroad", "-no_init", "-exit", str(path)], BUILD / f"{name}.log")


def simulate(name, sources, arguments=()):
    binary = BUILD / f"{name}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary), *map(str, sources)],
        BUILD / f"{name}.compile.log")
    return run(["vvp", "-n", str(binary), *arguments], BUILD / f"{name}.log")


# steps

def orfs():
    env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(ORFS, ignore_errors=True)
    ORFS.mkdir(parents=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"PROJECT_ROOT={ROOT}", f"WORK_HOME={ORFS}", "NUM_CORES=8", "finish"],
        BUILD / "orfs.log", cwd=ORFS, env=env)


def design_files():
    return {suffix: present(RESULTS / f"6_final.{suffix}") for suffix in ("odb", "sdc", "spef", "v")}


def timing(paths):
    text = openroad(TIMING_TCL.format(slow=LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
                                      fast=LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
                                      odb=paths["odb"], sdc=paths["sdc"], spef=paths["spef"]), "timing")
    return timing_figures(text)


def gate_level(paths):
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    reset = simulate("gate_reset", [*models, paths["v"], ROOT / "tests/logic/tripsense_ctrl_reset_tb.sv",
                                    ROOT / "tests/logic/tripsense_ctrl_gate_reset_tb.sv"])
    unknown = figures(reset, ["unknown_outputs"])["unknown_outputs"]

    bench = ROOT / "tests/logic/tripsense_ctrl_gate_tb.sv"
    vcd = BUILD / "gate_conversion.vcd"
    rtl = simulate("rtl_conversion", [bench, ROOT / "rtl/tripsense_ctrl.sv"])
    gate = simulate("gate_conversion", [*models, paths["v"], bench], [f"+vcd={vcd}"])
    values = {"gate_unknown_outputs": unknown}
    for conversion in ("uncorrected", "corrected"):
        expected = prefixed(rtl, conversion, CONVERSION_FIGURES)
        measured = prefixed(gate, conversion, CONVERSION_FIGURES)
        values.update({f"{conversion}_{name}": value for name, value in measured.items()})
        values[f"{conversion}_differences"] = sum(expected[name] != measured[name] for name in CONVERSION_FIGURES)
    values["conversion_ns"] = prefixed(gate, "corrected", ["conversion_ns"])["conversion_ns"]

    # The energy below is only that of a netlist that behaves as the RTL does.
    misses = figures(rtl, ["failures"])["failures"] + figures(gate, ["failures"])["failures"]
    if unknown or misses or values["uncorrected_differences"] or values["corrected_differences"]:
        report = "\n".join(f"{name} = {value}" for name, value in values.items())
        raise FlowError(f"the routed netlist fails its benches, see {BUILD}/gate_*.log\n{report}")
    return values, vcd


# OpenSTA reads a backslash in a VCD scope as an escape, so the escaped
# instance names of the wrapped operators get theirs doubled.
def readable_vcd(vcd):
    readable = vcd.with_suffix(".sta.vcd")
    with open(present(vcd)) as source, open(readable, "w") as target:
        for line in source:
            target.write(line.replace("\\", "\\\\") if line.startswith("$scope") else line)
    return readable


def energy(paths, vcd, conversion_ns):
    text = openroad(POWER_TCL.format(typical=LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                                     odb=paths["odb"], sdc=paths["sdc"], spef=paths["spef"],
                                     scope=BENCH_SCOPE, vcd=readable_vcd(vcd)), "power")
    return energy_figures(text, conversion_ns)


def energy_figures(text, conversion_ns):
    """Power under the simulated activity, every pin annotated, times the conversion's time."""
    counts = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("no activity annotation in the power report")
    if int(counts[-1]) != 0:
        raise FlowError(f"{counts[-1]} pins without simulated activity")
    power = figures(text, ["power_w"])["power_w"]
    return {"power_uw": power * 1e6, "energy_pj": power * conversion_ns * 1e3}


def main(arguments):
    reuse = "--reuse" in arguments
    try:
        if not reuse:
            orfs()
        paths = design_files()
        values = timing(paths)
        values["route_violations"] = route_violations(read(LOGS / "5_2_route.json"))
        gate, vcd = gate_level(paths)
        values.update(gate)
        values.update(energy(paths, vcd, gate["conversion_ns"]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
