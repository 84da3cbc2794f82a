import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from core_runs import ENABLE_NS, LOADS, environment, print_figures, ring_edges, simulate_core  # noqa: E402
from model.design import N_FAST, N_FINE, RANGE_C  # noqa: E402
from model.die import Die, ring_line, trip_code  # noqa: E402
from model.host import TYPICAL_LINE, Host, farthest  # noqa: E402
from model.jitter import edge_error  # noqa: E402

TEMPERATURES = [0, 20, 40, 60, 80, 100]
STOP_NS = 1300
HOST_SEED = 1
NOMINAL_V = 1.8

# stage 4 of each ring, its input n3 held by a source
RINGS = ["sense", "ref"]
INPUT = {"sense": "xcore.xsense_n3", "ref": "xcore.xref_n3"}
OUTPUT = {"sense": "xcore.xsense_n4", "ref": "xcore.xref_n4"}

# Flicker noise below the fine conversion's own rate is left out with the lower bound.
NOISE_FROM_HZ = 1e4
NOISE_TO_HZ = 1e10

NOISE_DECK = """noise of one sensing and one reference stage at its switching threshold
.include {header}
.include {netlist}
* KLU breaks .noise
.options sparse

vdd vdd 0 {supply}
vdig vdig 0 {supply}
venable enable_source 0 {supply}
renable enable_source enable_drive 200
xbias_driver enable_drive 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_driver enable_drive 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_driver enable_drive 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2
{loads}
* each ring opened at its third node
vsense_input {sense_input} 0 dc {half} ac 1
vref_input {ref_input} 0 dc {half} ac 1

.control
set num_threads=1
{runs}
quit
.endc
.end
"""

# Each result is kept in a control variable, because every analysis makes a new current plot.
NOISE_RUN = """option temp={temperature}
dc vsense_input 0.2 {top} 10m
let sense_threshold = -1
meas dc sense_threshold when v({sense_output})=v({sense_input})
set sense_threshold = $&sense_threshold
dc vref_input 0.2 {top} 10m
let ref_threshold = -1
meas dc ref_threshold when v({ref_output})=v({ref_input})
set ref_threshold = $&ref_threshold
alter vsense_input dc = $sense_threshold
alter vref_input dc = $ref_threshold
noise v({sense_output}) vsense_input dec 20 {low} {high}
set sense_noise = $&onoise_total
noise v({ref_output}) vref_input dec 20 {low} {high}
set ref_noise = $&onoise_total
let sense_threshold = $sense_threshold
let ref_threshold = $ref_threshold
let sense_noise = $sense_noise
let ref_noise = $ref_noise
print sense_threshold ref_threshold sense_noise ref_noise > {tag}_noise.txt
destroy all"""


def noise_runs(env, supply):
    # threshold and integrated output noise of stage 4 of each ring at each temperature
    folder = Path(env["SIGNOFF_DIR"])
    runs = "\n".join(NOISE_RUN.format(temperature=temperature, tag=f"t{temperature}", top=supply - 0.2,
                                      low=NOISE_FROM_HZ, high=NOISE_TO_HZ,
                                      sense_input=INPUT["sense"], sense_output=OUTPUT["sense"],
                                      ref_input=INPUT["ref"], ref_output=OUTPUT["ref"])
                     for temperature in TEMPERATURES)
    deck = folder / "model_noise.sp"
    deck.write_text(NOISE_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], supply=supply,
                                      half=supply / 2, sense_input=INPUT["sense"], ref_input=INPUT["ref"],
                                      loads=LOADS.format(core="tripsense_core", vss=0), runs=runs))
    for temperature in TEMPERATURES:
        (folder / f"t{temperature}_noise.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "model_noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed ({result.returncode}), see model_noise.log")
    return read_noise(folder, supply)


def read_noise(folder, supply):
    names = ["sense_threshold", "ref_threshold", "sense_noise", "ref_noise"]
    found = {temperature: measure.read_printed(Path(folder) / f"t{temperature}_noise.txt", names)
             for temperature in TEMPERATURES}
    for temperature, values in found.items():
        for ring in RINGS:
            if not 0.2 < values[f"{ring}_threshold"] < supply - 0.2:
                raise measure.MeasureError(f"{ring} stage threshold not found at {temperature} C")
            if not values[f"{ring}_noise"] > 0:
                raise measure.MeasureError(f"{ring} stage noise not positive at {temperature} C")
    return found


def ring_runs(env, supply):
    runs = [(f"t{temperature}", supply, temperature) for temperature in TEMPERATURES]
    simulate_core("model runs of the drawn core", runs, STOP_NS, env, view="extracted",
                  probes=[OUTPUT[ring] for ring in RINGS])


def edge_errors(folder, tag, noise):
    # slopes of stage 4's output through its own threshold, both edges, after the enables
    columns = [f"v({OUTPUT[ring]})" for ring in RINGS]
    time, signals = measure.read_wrdata(Path(folder) / f"{tag}.txt", columns)
    after = time > ENABLE_NS * 1e-9
    errors = {}
    for ring, column in zip(RINGS, columns):
        level = noise[f"{ring}_threshold"]
        slopes = np.concatenate([measure.crossing_slopes(time[after], signals[column][after], level, rising)
                                 for rising in (True, False)])
        if slopes.size < 8:
            raise measure.MeasureError(f"{tag}: {slopes.size} {ring} stage edges, need 8")
        errors[ring] = edge_error(noise[f"{ring}_noise"], slopes)
    return errors


def build_die(env, supply):
    with ThreadPoolExecutor(max_workers=2) as pool:
        noise_job = pool.submit(noise_runs, env, supply)
        ring_job = pool.submit(ring_runs, env, supply)
        ring_job.result()
        noise = noise_job.result()
    folder = env["SIGNOFF_DIR"]
    columns = {name: [] for name in ["sense_period", "ref_period", "sense_offset", "ref_offset",
                                     "sense_edge_error", "ref_edge_error"]}
    for temperature in TEMPERATURES:
        tag = f"t{temperature}"
        sense, reference = ring_edges(folder, tag, supply)
        for ring, edges in (("sense", sense), ("ref", reference)):
            period, offset = ring_line(edges, ENABLE_NS * 1e-9)
            columns[f"{ring}_period"].append(period)
            columns[f"{ring}_offset"].append(offset)
        errors = edge_errors(folder, tag, noise[temperature])
        for ring in RINGS:
            columns[f"{ring}_edge_error"].append(errors[ring])
    return Die(TEMPERATURES, **columns), noise


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    seed = int(env.get("SIGNOFF_SEED") or 0) or HOST_SEED
    die, noise = build_die(env, supply)

    # resolution: the widest fine step over the range, lock band aside
    grid = np.linspace(RANGE_C[0], RANGE_C[1], 101)
    slopes = die.trip_slope(grid, N_FINE)
    if not np.all(slopes > 0):
        raise measure.MeasureError("the fine trip code does not rise over the whole range")

    # the host's trim, then every set temperature of the range on a 1 C grid
    host = Host(seed)
    trimmed = host.trim(die)
    set_temperatures = np.arange(RANGE_C[0], RANGE_C[1] + 0.5, 1.0)
    errors = host.errors(die, trimmed, set_temperatures)
    # The typical line holds at nominal supply only, where the row takes the untrimmed error.
    untrimmed = host.errors(die, TYPICAL_LINE, set_temperatures) if supply == NOMINAL_V else None
    jitter_c = np.array([host.jitter_codes(die, temperature) for temperature in TEMPERATURES]) / die.trip_slope(
        np.array(TEMPERATURES, dtype=float), N_FINE)

    for temperature in TEMPERATURES:
        print(f"ratio_{temperature}c = {die.ratio_curve(temperature):.6g}")
        print(f"fine_trip_point_{temperature}c = {die.trip_point(temperature, N_FINE):.6g}")
        print(f"sense_threshold_{temperature}c = {noise[temperature]['sense_threshold']:.4g}")
        print(f"ref_threshold_{temperature}c = {noise[temperature]['ref_threshold']:.4g}")
        print(f"sense_edge_estimate_ps_{temperature}c = {1e12 * die.sense_edge_error(temperature):.4g}")
        print(f"ref_edge_estimate_ps_{temperature}c = {1e12 * die.ref_edge_error(temperature):.4g}")
    if die.lock_c is not None:
        print(f"lock_c = {die.lock_c:.4g}")
    print(f"fast_trip_code = {trip_code(die.trip_point(float(env['SIGNOFF_TEMP']), N_FAST))}")
    print_figures({
        "fine_step_c": float(np.max(1.0 / slopes)),
        "fine_step_min_c": float(np.min(1.0 / slopes)),
        "trim_slope_codes_per_c": trimmed.slope,
        "trim_code_0c": trimmed.code(RANGE_C[0]),
        "trim_code_100c": trimmed.code(RANGE_C[1]),
        "fine_err_c": farthest(errors),
        "jitter_estimate_c_rms": float(np.max(jitter_c)),
    } | ({"fine_err_untrimmed_c": farthest(untrimmed)} if untrimmed is not None else {}))
    if untrimmed is None:
        print(f"untrimmed error not taken at {supply:g} V, the typical line is set at {NOMINAL_V:g} V")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model failed: {error}")
