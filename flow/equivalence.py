import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run import CELL_MODELS, LIBERTY, ROOT, FlowError, orfs, present, read, run  # noqa: E402

BUILD = ROOT / "build" / "equivalence"
ORFS = BUILD / "orfs"
# this ORFS writes Yosys's netlist as 1_2_yosys.v and no 1_synth.v
NETLIST = ORFS / "results" / "sky130hd" / "tripsense_ctrl" / "base" / "1_2_yosys.v"
RTL = ROOT / "rtl" / "tripsense_ctrl.sv"
TOP = "tripsense_ctrl"
TYPICAL = LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
BLACKBOXES = CELL_MODELS / "sky130_fd_sc_hd__blackbox.v"
CLOCK_GATE = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+")
CLOCK_GATE_INPUTS = ("GATE", "CLK")
JOBS = 2
INDUCTION_DEPTH = 5

# A flop keeps its register's name in its instance, "busy$_DFF_PN0_" or
# "dividend[12]$_DFFE_PP_", while its output net is anonymous.
FLOP_INSTANCE = re.compile(r"^\s*sky130_fd_sc_hd__\w+\s+\\(\S+?)\$_[A-Z0-9]+_[A-Z0-9]+_\s+\(", re.MULTILINE)
CLOCK_GATE_INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__dlclkp_\d+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\(\s*(\\\S+|[\w$]+)\s*\)")

GOLD_JSON = """\
read_verilog -lib {blackboxes}
read_verilog -sv {rtl}
prep -top {top}
splitnets -ports
hierarchy -top {top} -purge_lib
write_json {json}
"""

CONFIG = """\
[options]
splitnets on
insbuf off

[gold]
read_verilog -lib {blackboxes}
read_verilog -sv {rtl}
prep -top {top}

# The cells' functions come from the Liberty, which overwrites the kit's stubs
# for every cell but the clock gates, as those have no function there. A kit
# cell left after flattening is such a stub, and only clock gates may be one.
# The merge makes the twin flops that the Liberty gives a flop with Q and Q_N
# one flop.
[gate]
read_verilog -lib {blackboxes}
read_liberty -ignore_miss_func {liberty}
read_verilog {netlist}
hierarchy -check -top {top}
flatten -noscopeinfo
select -assert-none t:sky130_fd_sc_hd__* t:sky130_fd_sc_hd__dlclkp_* %d
opt_merge
rename -hide w:* x:* %d w:*$_*_.Q %d t:sky130_fd_sc_hd__dlclkp_* %x:+[GATE,CLK] %d
{aliases}
# Every flop steps on its own clock's edges, sampled from the clock nets, and
# its asynchronous clear and preset act at once, so a flop on the wrong clock,
# edge or reset differs.
[script]
hierarchy -top {top} -purge_lib
clk2fflogic

# Ports, clock gates and the nets into them match by name. Each gate flop's
# output matches the RTL register bit its instance is named after, and no
# other net matches. A register whose gate flops have bits the RTL lacks was
# re-encoded as a state machine, so it matches on neither side and is proven
# with its readers.
[match {top}]
{nomatch}final-gold-match *
gate-match /^(.+)\\$_[A-Z0-9]+_[A-Z0-9]+_\\.Q$/ \\1

# Synthesis shares a clock gate's enable or an output's logic with other
# logic, so each partition that reads such a net takes its RTL logic with it.
[partition {top}]
{amend}
[strategy induction]
use sat
depth {depth}

[strategy pdr]
use sby
engine abc pdr
"""

PROVED = re.compile(r"run: Proved equivalence of partition '([^']+)' using strategy '([^']+)'$")
UNPROVED = re.compile(r"run: Could not prove equivalence of partition '([^']+)' using strategy '([^']+)': (.+)$")
SUMMARY = re.compile(r"\] (Successfully proved|Failed to prove) equivalence of partition (\S+)$")
VERDICT = re.compile(r"(?:Proved|Could not prove|Successfully proved|Failed to prove) equivalence of partition")


class Gold:
    """Names in the RTL as eqy reads it, bits split."""

    def __init__(self, design):
        try:
            module = design["modules"][TOP]
            names = {name: net["bits"] for name, net in module["netnames"].items() if not net["hide_name"]}
            ports = set(module["ports"])
            cells = module["cells"]
        except (KeyError, TypeError):
            raise FlowError(f"no module {TOP} in the RTL's netlist") from None
        if not names or not ports:
            raise FlowError(f"no wire or port of {TOP} in the RTL's netlist")
        by_bit = {}
        for name, bits in sorted(names.items()):
            if len(bits) == 1:
                by_bit.setdefault(bits[0], name)
        registers = set()
        self.clock_gates = {}
        for name, cell in cells.items():
            if "dff" in cell["type"]:
                registers.update(cell["connections"]["Q"])
            elif CLOCK_GATE.fullmatch(cell["type"]):
                inputs = {}
                for pin in CLOCK_GATE_INPUTS:
                    bit = cell["connections"][pin][0]
                    if bit not in by_bit:
                        raise FlowError(f"the {pin} of clock gate {name} has no net name in the RTL")
                    inputs[pin] = by_bit[bit]
                self.clock_gates[name] = inputs
        self.wires = set(names)
        self.ports = ports
        self.register_bits = {name for name, bits in names.items() if len(bits) == 1 and bits[0] in registers}
        # nets into clock gates and output ports, other than inputs and flop outputs
        outputs = {name for name, port in module["ports"].items() if port["direction"] == "output"}
        gated = {net for inputs in self.clock_gates.values() for net in inputs.values() if net not in ports}
        self.amended = sorted(net for net in gated | outputs
                              if len(names.get(net, ())) == 1 and names[net][0] not in registers)


def gold_names(rtl, work):
    json_path = work / "gold.json"
    json_path.unlink(missing_ok=True)
    script = work / "gold.ys"
    script.write_text(GOLD_JSON.format(blackboxes=BLACKBOXES, rtl=rtl, top=TOP, json=json_path))
    run(["yosys", "-q", "-s", str(script)], work / "gold.log", cwd=work)
    try:
        design = json.loads(read(json_path))
    except ValueError:
        raise FlowError(f"{json_path} is not JSON") from None
    return Gold(design)


# netlist

def unescaped(name):
    return name[1:] if name.startswith("\\") else name


def flop_registers(netlist_text):
    """Register name and bit name of each flop instance in the netlist."""
    flops = []
    for name in FLOP_INSTANCE.findall(netlist_text):
        flops.append((re.fullmatch(r"(.+?)(\[\d+\])?", name).group(1), name))
    if not flops:
        raise FlowError("no flop instance in the netlist")
    return flops


def clock_gates(netlist_text):
    """Each clock gate instance's nets at GATE and CLK."""
    gates = {}
    for _, name, pins in CLOCK_GATE_INSTANCE.findall(netlist_text):
        nets = {pin: unescaped(net) for pin, net in PIN.findall(pins)}
        if any(pin not in nets for pin in CLOCK_GATE_INPUTS):
            raise FlowError(f"clock gate {unescaped(name)} has no {' or '.join(CLOCK_GATE_INPUTS)} in the netlist")
        gates[unescaped(name)] = {pin: nets[pin] for pin in CLOCK_GATE_INPUTS}
    return gates


def recoded_registers(flops, gold_wires):
    """Registers with a gate flop whose bit the RTL does not have."""
    return sorted({register for register, bit in flops if bit not in gold_wires})


def nomatch_lines(registers):
    lines = []
    for register in registers:
        name = re.escape(register)
        lines.append(f"gold-nomatch /^{name}(\\[[0-9]+\\])?$/\n")
        lines.append(f"gate-nomatch /^{name}(\\[[0-9]+\\])?\\$_[A-Z0-9]+_[A-Z0-9]+_\\.Q$/\n")
    return "".join(lines)


def alias_lines(gold, gate_clock_gates):
    """Gate commands that give each net into a clock gate its RTL name as well.

    A port or a flop output needs none, as it matches already. A net that feeds
    a clock gate in place of another's gets both names, so the wrong one is
    unproven."""
    if set(gold.clock_gates) != set(gate_clock_gates):
        raise FlowError(f"clock gates {sorted(gold.clock_gates)} in the RTL and "
                        f"{sorted(gate_clock_gates)} in the netlist")
    aliases = {}
    for name, inputs in sorted(gate_clock_gates.items()):
        for pin, net in inputs.items():
            wanted = gold.clock_gates[name][pin]
            if wanted in gold.ports or wanted in gold.register_bits or wanted == net or wanted in aliases:
                continue
            for found in (wanted, net):
                if not re.fullmatch(r"\w+", found):
                    raise FlowError(f"clock gate {name} has {pin} net {found}, which is not a plain name")
            aliases[wanted] = net
    lines = [f"add -wire {wanted} 1\nconnect -set {wanted} {net}\n" for wanted, net in sorted(aliases.items())]
    return "".join([f"cd {TOP}\n", *lines, "cd ..\n"]) if lines else ""


def amend_lines(nets):
    return "".join(f"amend /^{re.escape(net)}$/\n" for net in nets)


# A test bug is a patch of zero-context hunks. Each hunk's removed lines must
# occur in the netlist exactly once, wherever they are, and are replaced by its
# added lines; the line numbers of its header are not used.
def apply_patch(text, patch):
    hunks = []
    for line in patch.splitlines():
        if line.startswith("@@"):
            hunks.append(([], []))
        elif hunks and line[:1] == "-" and not line.startswith("---"):
            hunks[-1][0].append(line[1:])
        elif hunks and line[:1] == "+" and not line.startswith("+++"):
            hunks[-1][1].append(line[1:])
        elif hunks and line[:1] == " ":
            raise FlowError("the netlist patch has a context line")
    if not hunks:
        raise FlowError("the netlist patch has no hunk")
    lines = text.split("\n")
    for removed, added in hunks:
        if not removed:
            raise FlowError("a hunk of the netlist patch removes no line")
        places = [i for i in range(len(lines) - len(removed) + 1) if lines[i:i + len(removed)] == removed]
        if len(places) != 1:
            raise FlowError(f"the netlist patch's lines {removed[0].strip()!r} occur {len(places)} times")
        lines[places[0]:places[0] + len(removed)] = added
    return "\n".join(lines)


# eqy's results

def partition_outputs(partition_list):
    """Number of matched outputs of each partition in eqy's partition.list,
    'module partition attributes : outputs' on each line."""
    outputs = {}
    for line in partition_list.splitlines():
        if not line.strip():
            continue
        head, colon, tail = line.partition(" : ")
        fields = head.split()
        if not colon or len(fields) < 2 or fields[0] != TOP or not tail.split():
            raise FlowError(f"unreadable partition line {line!r}")
        if fields[1] in outputs:
            raise FlowError(f"eqy lists partition {fields[1]} twice")
        outputs[fields[1]] = len(tail.split())
    if not outputs:
        raise FlowError("eqy made no partition")
    return outputs


def verdicts(log, partitions):
    """Whether each partition was proven, from the last strategy eqy ran on it.

    A strategy runs only where those before it did not prove the partition,
    so the last verdict is the partition's own, and eqy's summary must agree."""
    found = {}
    summary = {}
    for line in log.splitlines():
        proved = PROVED.search(line)
        unproved = UNPROVED.search(line)
        summed = SUMMARY.search(line)
        if proved or unproved:
            name, result, table = (proved or unproved).group(1), bool(proved), found
        elif summed:
            name, result, table = summed.group(2), summed.group(1) == "Successfully proved", summary
            if name in summary:
                raise FlowError(f"eqy's summary names partition {name} twice")
        elif VERDICT.search(line):
            raise FlowError(f"unreadable eqy verdict {line!r}")
        else:
            continue
        if name not in partitions:
            raise FlowError(f"eqy gives a verdict on partition {name}, which it did not make")
        table[name] = result
    for name in partitions:
        if name not in found or name not in summary:
            raise FlowError(f"eqy gives no {'summary' if name in found else 'verdict'} on partition {name}")
        if found[name] != summary[name]:
            raise FlowError(f"eqy's summary and its last strategy disagree on partition {name}")
    return found


def result_figures(log, partition_list):
    """Output bits of the partitions not proven, and the partitions proven."""
    outputs = partition_outputs(partition_list)
    found = verdicts(log, outputs)
    unproven = [name for name in outputs if not found[name]]
    return {
        "unproven_outputs": sum(outputs[name] for name in unproven),
        "proven_partitions": len(outputs) - len(unproven),
        "partitions": len(outputs),
    }, unproven


# steps

def configuration(rtl, netlist, work):
    gold = gold_names(rtl, work)
    text = read(netlist)
    recoded = recoded_registers(flop_registers(text), gold.wires)
    return CONFIG.format(blackboxes=BLACKBOXES, rtl=rtl, top=TOP, liberty=TYPICAL, netlist=netlist,
                         aliases=alias_lines(gold, clock_gates(text)), nomatch=nomatch_lines(recoded),
                         amend=amend_lines(gold.amended), depth=INDUCTION_DEPTH)


def check(rtl, netlist, work):
    """Prove the netlist against the RTL with eqy in work, and read its verdicts."""
    work.mkdir(parents=True, exist_ok=True)
    config = work / f"{TOP}.eqy"
    config.write_text(configuration(rtl, netlist, work))
    eqy = work / "eqy"
    log = work / "eqy.log"
    try:
        with open(log, "w") as out:
            status = subprocess.run(["eqy", "-f", "-j", str(JOBS), "-d", str(eqy), str(config)], cwd=work,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise FlowError(f"eqy did not run: {error}") from None

    # eqy exits with 2 when a partition is not proven and with 1 when it fails
    text = read(log)
    if status not in (0, 2) or not re.search(rf"DONE \({'PASS' if status == 0 else 'FAIL'}, rc={status}\)", text):
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"eqy failed, see {log}\n{tail}")
    values, unproven = result_figures(read(eqy / "logfile.txt"), read(eqy / "partition.list"))
    if bool(unproven) != (status == 2):
        raise FlowError(f"eqy exits with {status} and leaves {len(unproven)} partitions unproven")
    for name in unproven:
        print(f"equivalence: partition {name} is not proven", file=sys.stderr)
    return values


def patched_netlist(netlist, patch):
    copy = BUILD / "patched" / netlist.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(apply_patch(read(netlist), read(patch)))
    return copy


def main(arguments):
    reuse = "--reuse" in arguments
    patch = None
    if "--netlist-patch" in arguments:
        index = arguments.index("--netlist-patch")
        if index + 1 >= len(arguments):
            print("equivalence: --netlist-patch needs a file", file=sys.stderr)
            return 1
        patch = Path(arguments[index + 1])
    try:
        BUILD.mkdir(parents=True, exist_ok=True)
        if not reuse:
            orfs("synth", ORFS, cores=JOBS)
        netlist = Path(present(NETLIST))
        if patch:
            netlist = patched_netlist(netlist, patch)
        values = check(RTL, netlist, BUILD)
    except FlowError as error:
        print(f"equivalence: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
