import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from core_runs import FREE_STEP_PS, ROOT, sense_falls, simulate_free  # noqa: E402

sys.path.insert(0, str(ROOT))
from model.correction import K_FAST, N_FAST, c0_code, gain_code, mean_ref_count, n_prime_half  # noqa: E402
from model.design import RUN_TO_ENABLE_NS, typical_gain  # noqa: E402
from model.die import Rings, ring_line, trip_code, trip_point  # noqa: E402

# plans of benches/conversion_host.sv
SEARCH = 1
FINE = 2

REFERENCE_EDGES = 10
NOMINAL_V = 1.8

# START, ARM, DONE and STOP with the t_d synchroniser, about 26 clk cycles
OVERHEAD_NS = 250.0
WARMUP_NS = 200.0

CONVERSION_FIGURES = ["start", "done", "flag", "latency_us"]

DECK = """{title}
.include {header}
.include {netlist}
.include {root}/spice/tripsense_analog.spice
.include {root}/build/spice/control_parameters.spice
.model logic d_cosim simulation="{root}/build/verilator/conversion_host.so"
.param host_code={code} host_c0={c0} host_gain={gain} supply_start={supply} supply_step_ns=1
.include {root}/benches/whole_circuit.spice
aplan [{plan_nodes}] [plan_1 plan_0] to_digital

.control
set num_threads=1
* ngspice lowers trtol to 1 wherever an XSPICE device is present, and the model's core runs keep 7.
set xtrtol=7
save v(vdd) v(start) v(done) v(flag) v(finished)
stop when v(finished) gt {half}

* The model's core runs take the same steps, so that both sides of the agreement share the step's own error.
tran {step}p {stop_ns:.0f}n 0 {step}p

* supply and the host's finish
set failures = 0
let supply = -1e9
let finish = -1e9
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran finish when v(finished)=half rise=1
if supply lt -1e8
  echo "error: measure supply failed"
  set failures = 1
end
if finish lt -1e8
  echo "error: the host did not finish"
  set failures = 1
end

* conversions up to the finish
let points = length(time)
let done_up = v(done) gt half
let done_rise = (done_up[1,points-1] - done_up[0,points-2]) gt 0.5
let done_edges = floor(mean(done_rise)*(points - 1) + 0.5)
set first_start = 1
set conversions = $&done_edges
source {root}/benches/conversion_measures.ngs
let measure_failures = $failures

print finish done_edges measure_failures > {figures}
let conversion = 1
while conversion le done_edges
  print start_$&conversion done_$&conversion flag_$&conversion latency_us_$&conversion >> {figures}
  let conversion = conversion + 1
end
quit
.endc
.end
"""


def model_trip(env, count, tag):
    # the model's M* and trip code from its own free-running core run at the corner's supply and temperature
    supply = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    edges = simulate_free(f"{tag} core run of the model", [(tag, supply, temperature)], env)
    return trip_from_edges(*edges[tag], count)


def free_rings(folder, tag, supply, edges):
    # both rings of a free-running run, each offset from its own enable, which cross together in RUN
    sense, reference, sense_enable, ref_enable = edges
    falls = sense_falls(folder, tag, supply, sense_enable)
    try:
        sense_period, rise_offset = ring_line(sense, sense_enable)
        _, fall_offset = ring_line(falls, sense_enable)
        ref_period, ref_offset = ring_line(reference, ref_enable)
    except ValueError as error:
        raise measure.MeasureError(f"core run: {error}") from None
    return Rings(sense_period, rise_offset, fall_offset, ref_period, ref_offset, RUN_TO_ENABLE_NS * 1e-9)


def corrected_trip(corner, nominal, temperature):
    """M* of a corrected fast conversion, with the count at the corner's supply and C0 from 1.8 V.

    C0 is the count averaged over the ring's phase, as a deck computes it from the period that it
    measures, and the gain is the typical one at the temperature. Returns M*, C, C0 and g in their
    ports' formats, and N' in half counts.
    """
    c0_q4 = c0_code(mean_ref_count(nominal.ref_period, fine=False))
    g_q14 = gain_code(typical_gain(temperature))
    count = corner.count(K_FAST)
    half = n_prime_half(N_FAST, count, c0_q4, g_q14)
    return float(corner.trip_point(half)), count, c0_q4, g_q14, half


def corrected_model_trip(env, tag):
    # the model's corrected trip point from its own free-running runs at the corner's supply and 1.8 V
    supply = float(env["SIGNOFF_VDD"])
    temperature = float(env["SIGNOFF_TEMP"])
    runs = [(tag, supply, temperature)]
    if supply != NOMINAL_V:
        runs.append((f"{tag}_nominal", NOMINAL_V, temperature))
    edges = simulate_free(f"{tag} core runs of the model", runs, env)
    folder = env["SIGNOFF_DIR"]
    corner = free_rings(folder, tag, supply, edges[tag])
    nominal = free_rings(folder, runs[-1][0], NOMINAL_V, edges[runs[-1][0]])
    return corner, nominal, corrected_trip(corner, nominal, temperature)


def trip_from_edges(sense, reference, sense_enable, ref_enable, count):
    # M*, trip code and both periods from the rising edges of each ring after its own enable
    if len(reference) < REFERENCE_EDGES:
        raise measure.MeasureError(f"{len(reference)} reference edges in the core run, need {REFERENCE_EDGES}")
    try:
        sense_period, sense_offset = ring_line(sense, sense_enable)
        ref_period, ref_offset = ring_line(reference, ref_enable)
    except ValueError as error:
        raise measure.MeasureError(f"core run: {error}") from None
    point = trip_point(count, sense_period, ref_period, sense_offset, ref_offset)
    return point, trip_code(point), sense_period, ref_period


def stop_ns(count, sense_period, conversions):
    # a fifth to spare over the model's own conversion time
    return WARMUP_NS + conversions * 1.2 * (count * sense_period * 1e9 + OVERHEAD_NS)


def whole_deck(title, env, plan, code, stop, figures, c0_q4=0, g_q14=0):
    # the plan's bits tied to vss or vdd, as the trip deck ties its own; the gain goes to its port in two's complement
    plan_nodes = " ".join("vdd" if plan >> place & 1 else "0" for place in (1, 0))
    supply = float(env["SIGNOFF_VDD"])
    return DECK.format(title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                       plan_nodes=plan_nodes, code=code, c0=c0_q4, gain=g_q14 % (1 << 16), supply=supply,
                       half=supply / 2, stop_ns=stop, step=FREE_STEP_PS, figures=figures)


def run_side_by_side(decks, folder):
    # decks: {tag: text}, one ngspice each, all started at once; returns the tags whose ngspice failed
    folder = Path(folder)
    processes = {}
    for tag, text in decks.items():
        deck = folder / f"{tag}.sp"
        deck.write_text(text)
        (folder / f"{tag}_figures.txt").unlink(missing_ok=True)
        with open(folder / f"{tag}.log", "w") as log:
            processes[tag] = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT)
    return [tag for tag, process in processes.items() if process.wait() != 0]


def flag_level(volts, supply):
    # a flag view within a tenth of the supply of either rail, else unreadable
    if volts > 0.9 * supply:
        return 1
    if volts < 0.1 * supply:
        return 0
    raise measure.MeasureError(f"flag at {volts:.3g} V is neither set nor clear")


def read_conversions(path, supply):
    # (flag, latency in us) of each conversion that a whole-circuit deck printed
    head = measure.read_printed(path, ["finish", "done_edges", "measure_failures"])
    if head["measure_failures"] != 0:
        raise measure.MeasureError(f"{path}: a conversion measure failed")
    if head["finish"] <= 0:
        raise measure.MeasureError(f"{path}: the host did not finish")
    count = head["done_edges"]
    if count < 1 or count != int(count):
        raise measure.MeasureError(f"{path}: {count} conversions")
    numbers = range(1, int(count) + 1)
    values = measure.read_printed(path, [f"{name}_{k}" for k in numbers for name in CONVERSION_FIGURES])
    conversions = []
    for k in numbers:
        latency = values[f"latency_us_{k}"]
        if not values[f"done_{k}"] > values[f"start_{k}"] > 0 or latency <= 0:
            raise measure.MeasureError(f"{path}: conversion {k} ends before it starts")
        conversions.append((flag_level(values[f"flag_{k}"], supply), latency))
    return conversions
