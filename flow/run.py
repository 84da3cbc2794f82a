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
CLOCKS = ("clk", "sense_clk", "ref_clk")

# Register groups of the control by clock gate, named as their flops' instances
# begin. The marks are formed from the settings without registers of their own.
REGISTER_GROUPS = {
    "settings": ("mode_q", "setpoint_q", "hyst_q", "c0_q", "gain_q", "correction_on"),
    "state": ("state", "step", "start_pending", "busy", "done", "flag", "ref_count", "bias_en", "ref_en",
              "ring_hold", "ring_live", "clear_marks", "preset_hi", "preset_lo"),
    "count": ("count_low", "count_high"),
    "burst": ("burst_step", "phase", "digit_one", "digit_two", "digit_negative", "scale_select", "product",
              "denominator", "dividend", "divide_over", "remainder_negative", "target_half", "target_request"),
    "synchronisers": ("reset_sync", "start_last", "t_d_sync", "gauge_sync"),
    "sense_counters": ("rise_low", "rise_high", "fall_low", "fall_high", "t_d_rise", "t_d_fall", "target_sync"),
    "reference_counters": ("mark_low", "mark_high", "gauge_low", "gauge_high", "t_a_hi", "t_a_lo", "gauge_full"),
}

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

# clock gates and the nets they drive
foreach instance [sta::network_leaf_instances] {{
  if {{[get_property $instance is_clock_gate]}} {{
    set output [get_pins -of_objects $instance -filter "direction == output"]
    set net [get_full_name [get_nets -of_objects $output]]
    puts "clock_gate: [get_property $instance ref_name] $net [get_full_name $instance]"
  }}
}}
"""

POWER_TCL = """
read_liberty {typical}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {vcd}
set scene [sta::cmd_scene]
"""

# The clock tree is every leaf instance whose outputs all carry a clock, as
# report_power's Clock group takes it, and its power at the clocks' own rates
# must add up to that group.
CLOCK_TREE_TCL = """
set flops [dict create]
foreach flop [all_registers -cells -edge_triggered] {
  dict set flops [get_full_name $flop] 1
}
puts "clock_power_w = [lindex [sta::design_power $scene] 15]"
set clock_tree [dict create]
foreach instance [sta::network_leaf_instances] {
  set outputs [get_pins -quiet -of_objects $instance -filter "direction == output"]
  set clock [expr {[llength $outputs] > 0}]
  foreach pin $outputs {
    if {[llength [get_property $pin clocks]] == 0} {
      set clock 0
    }
  }
  if {$clock} {
    dict set clock_tree [get_full_name $instance] 1
    puts "clock_instance_power: [lindex [sta::instance_power $instance $scene] 3] [get_full_name $instance]"
  }
}
"""

# OpenSTA gives every pin of a clock network its clock's rate from the SDC
# and not the VCD's, so the rings would run at 125 MHz through the whole
# dump and a gated clock would never rest. The clocks are deleted once the
# VCD is read, and every pin then takes its activity from the VCD.
# The router's antenna diodes are physical cells that the written netlist, and
# so the simulation, leaves out. A diode has no function and its pin's load is
# counted in the switching power of the net that it sits on, so its pin alone
# may stay without simulated activity.
VCD_POWER_TCL = """
delete_clock [all_clocks]
foreach instance [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__diode*"] {
  foreach pin [get_pins -of_objects $instance] {
    puts "diode_pin: [get_full_name $pin]"
  }
}
report_activity_annotation -report_unannotated
puts "power_w = [lindex [sta::design_power $scene] 3]"
"""

INSTANCE_POWER_TCL = """
foreach instance [sta::network_leaf_instances] {
  set name [get_full_name $instance]
  set power [lindex [sta::instance_power $instance $scene] 3]
  puts "instance_power: $power [dict exists $clock_tree $name] [dict exists $flops $name] $name"
}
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


def register_pattern(names):
    """A flop's instance name, a register's name followed by its bit, Yosys's cell suffix or nothing."""
    return re.compile(rf"(?:{'|'.join(map(re.escape, names))})(?=\[|\$|$)")


def instance_power(line, pattern):
    """The fields of one instance's line, its power first."""
    match = re.fullmatch(pattern, line)
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    # a cell's internal power can be slightly negative in its Liberty tables
    if not math.isfinite(value):
        raise FlowError(f"unreadable instance power {line!r}")
    return (value, *match.groups()[1:])


def group_energies(text, conversion_ns, groups=REGISTER_GROUPS):
    """Energy of each register group, of the clock tree and of the rest, from each instance's power."""
    values = figures(text, ["power_w", "clock_power_w"])
    patterns = {group: register_pattern(names) for group, names in groups.items()}
    power = dict.fromkeys([*groups, "clock_tree", "rest"], 0.0)
    matched = dict.fromkeys(groups, 0)
    clock_rates = 0.0
    instances = 0
    rest_flops = 0
    for line in text.splitlines():
        if line.startswith("clock_instance_power:"):
            clock_rates += instance_power(line, r"clock_instance_power: (\S+) (\S+)\s*")[0]
            continue
        if not line.startswith("instance_power:"):
            continue
        value, clock, flop, name = instance_power(line, r"instance_power: (\S+) ([01]) ([01]) (\S+)\s*")
        instances += 1
        clock, flop = clock == "1", flop == "1"
        if clock:
            power["clock_tree"] += value
            continue
        group = next((group for group, pattern in patterns.items() if pattern.match(name)), None)
        if group is None:
            power["rest"] += value
            rest_flops += flop
        else:
            power[group] += value
            matched[group] += 1
    if not instances:
        raise FlowError("no instance power in the power report")
    missing = [group for group, count in matched.items() if not count]
    if missing:
        raise FlowError(f"no instance in the register groups {', '.join(missing)}")

    # the instances must give back report_power's total and, at the clocks' own rates, its Clock group
    total = values["power_w"]
    if abs(sum(power.values()) - total) > 1e-5 * abs(total):
        raise FlowError(f"the groups add up to {sum(power.values()):.6g} W against a total of {total:.6g} W")
    if abs(clock_rates - values["clock_power_w"]) > 1e-5 * abs(values["clock_power_w"]):
        raise FlowError(f"the clock tree takes {clock_rates:.6g} W at the clocks' rates against "
                        f"report_power's {values['clock_power_w']:.6g} W")
    energies = {f"energy_{group}_pj": value * conversion_ns * 1e3 for group, value in power.items()}
    energies["rest_flops"] = rest_flops
    return energies


def clock_trees(cts_log):
    """The nets that CTS built a tree on for each clock, from its log."""
    trees = {}
    clock = None
    found = None
    for line in cts_log.splitlines():
        root = re.search(r"\[INFO CTS-0007\] Net \"(\S+)\" found for clock \"(\S+)\"\.", line)
        net = re.search(r"\[INFO CTS-001[01]\]\s+Clock net \"(\S+)\" (?:for \w+ )?has (\d+) sinks\.", line)
        total = re.search(r"\[INFO CTS-0008\] TritonCTS found (\d+) clock nets\.", line)
        if root:
            clock = root.group(2)
            if clock in trees:
                raise FlowError(f"CTS names clock {clock} twice")
            trees[clock] = set()
        elif net:
            if clock is None:
                raise FlowError(f"CTS builds net {net.group(1)} before naming a clock")
            trees[clock].add(net.group(1))
        elif total:
            found = int(total.group(1))
        elif re.search(r"CTS-00(07|08|10|11)\b", line):
            raise FlowError(f"unreadable CTS line {line!r}")
    if found is None:
        raise FlowError("no count of clock nets in the CTS log")
    if found != sum(len(nets) for nets in trees.values()):
        raise FlowError(f"CTS found {found} clock nets and its log lists "
                        f"{sum(len(nets) for nets in trees.values())}")
    for clock in CLOCKS:
        if clock not in trees:
            raise FlowError(f"no clock tree for {clock} in the CTS log")
    return trees


def clock_gate_figures(cts_log, timing_text):
    """Clock-gate cells whose output net CTS built a tree on, for each clock."""
    trees = clock_trees(cts_log)
    counts = {f"clock_gates_{clock}": 0 for clock in trees}
    counts["clock_gates_outside_cts"] = 0
    for line in timing_text.splitlines():
        if not line.startswith("clock_gate:"):
            continue
        match = re.fullmatch(r"clock_gate: (\S+) (\S+) (\S+)\s*", line)
        if not match:
            raise FlowError(f"unreadable clock gate {line!r}")
        clocks = [clock for clock, nets in trees.items() if match.group(2) in nets]
        if len(clocks) > 1:
            raise FlowError(f"clock gate {match.group(3)} lies in the trees of {', '.join(clocks)}")
        counts[f"clock_gates_{clocks[0]}" if clocks else "clock_gates_outside_cts"] += 1
    return counts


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


def compile_bench(name, sources):
    binary = BUILD / f"{name}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary), *map(str, sources)],
        BUILD / f"{name}.compile.log")
    return binary


def simulate(name, sources, arguments=()):
    binary = compile_bench(name, sources)
    return run(["vvp", "-n", str(binary), *arguments], BUILD / f"{name}.log")


# steps

def orfs(target="finish", work=ORFS, cores=8):
    env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={cores}", target],
        work.parent / "orfs.log", cwd=work, env=env)


def design_files():
    return {suffix: present(RESULTS / f"6_final.{suffix}") for suffix in ("odb", "sdc", "spef", "v")}


def timing(paths):
    text = openroad(TIMING_TCL.format(slow=LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
                                      fast=LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
                                      odb=paths["odb"], sdc=paths["sdc"], spef=paths["spef"]), "timing")
    return {**timing_figures(text), **clock_gate_figures(read(LOGS / "4_1_cts.log"), text)}


def gate_level(paths):
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    reset = simulate("gate_reset", [*models, paths["v"], ROOT / "tests/logic/tripsense_ctrl_reset_tb.sv",
                                    ROOT / "tests/logic/tripsense_ctrl_gate_reset_tb.sv"])
    unknown = figures(reset, ["unknown_outputs"])["unknown_outputs"]

    # The RTL instantiates the kit's clock gate, so it runs on the cell models too.
    bench = ROOT / "tests/logic/tripsense_ctrl_gate_tb.sv"
    vcd = BUILD / "gate_conversion.vcd"
    idle_vcd = BUILD / "gate_idle.vcd"
    rtl = simulate("rtl_conversion", [*models, bench, ROOT / "rtl/tripsense_ctrl.sv"])
    binary = compile_bench("gate_conversion", [*models, paths["v"], bench])
    gate = run(["vvp", "-n", str(binary), f"+vcd={vcd}"], BUILD / "gate_conversion.log")
    idle = run(["vvp", "-n", str(binary), f"+idle_vcd={idle_vcd}"], BUILD / "gate_idle.log")
    values = {"gate_unknown_outputs": unknown}
    for conversion in ("uncorrected", "corrected"):
        expected = prefixed(rtl, conversion, CONVERSION_FIGURES)
        measured = prefixed(gate, conversion, CONVERSION_FIGURES)
        values.update({f"{conversion}_{name}": value for name, value in measured.items()})
        values[f"{conversion}_differences"] = sum(expected[name] != measured[name] for name in CONVERSION_FIGURES)
    values["conversion_ns"] = prefixed(gate, "corrected", ["conversion_ns"])["conversion_ns"]
    values["idle_ns"] = prefixed(idle, "idle", ["idle_ns"])["idle_ns"]

    # The energy below is only that of a netlist that behaves as the RTL does.
    misses = sum(figures(log, ["failures"])["failures"] for log in (rtl, gate, idle))
    if unknown or misses or values["uncorrected_differences"] or values["corrected_differences"]:
        report = "\n".join(f"{name} = {value}" for name, value in values.items())
        raise FlowError(f"the routed netlist fails its benches, see {BUILD}/gate_*.log\n{report}")
    return values, vcd, idle_vcd


# OpenSTA reads a backslash in a VCD scope as an escape, so the escaped
# instance names of the wrapped operators get theirs doubled.
def readable_vcd(vcd):
    readable = vcd.with_suffix(".sta.vcd")
    with open(present(vcd)) as source, open(readable, "w") as target:
        for line in source:
            target.write(line.replace("\\", "\\\\") if line.startswith("$scope") else line)
    return readable


def power_script(paths, vcd):
    return POWER_TCL.format(typical=LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib",
                            odb=paths["odb"], sdc=paths["sdc"], spef=paths["spef"],
                            scope=BENCH_SCOPE, vcd=readable_vcd(vcd))


def energy(paths, vcd, idle_vcd, conversion_ns):
    text = openroad(power_script(paths, vcd) + CLOCK_TREE_TCL + VCD_POWER_TCL + INSTANCE_POWER_TCL, "power")
    values = energy_figures(text, conversion_ns)
    values.update(group_energies(text, conversion_ns))
    idle = openroad(power_script(paths, idle_vcd) + VCD_POWER_TCL, "idle_power")
    values["idle_power_uw"] = annotated_power(idle) * 1e6
    return values


def annotated_power(text):
    """Power under the simulated activity, with every pin annotated but the antenna diodes'."""
    counts = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("no activity annotation in the power report")
    diodes = set(re.findall(r"^diode_pin: (\S+)\s*$", text, re.MULTILINE))
    listed = re.search(r"^Unannotated pins:\n((?: \S+\n)*)", text, re.MULTILINE)
    pins = listed.group(1).split() if listed else []
    if len(pins) != int(counts[-1]):
        raise FlowError(f"{counts[-1]} pins without simulated activity, {len(pins)} of them listed")
    others = [pin for pin in pins if pin not in diodes]
    if others:
        raise FlowError(f"{len(others)} pins without simulated activity, {others[0]} the first")
    return figures(text, ["power_w"])["power_w"]


def energy_figures(text, conversion_ns):
    """Power under the simulated activity times the conversion's time."""
    power = annotated_power(text)
    return {"power_uw": power * 1e6, "energy_pj": power * conversion_ns * 1e3}


def main(arguments):
    reuse = "--reuse" in arguments
    try:
        if not reuse:
            orfs()
        paths = design_files()
        values = timing(paths)
        values["route_violations"] = route_violations(read(LOGS / "5_2_route.json"))
        gate, vcd, idle_vcd = gate_level(paths)
        values.update(gate)
        values.update(energy(paths, vcd, idle_vcd, gate["conversion_ns"]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
