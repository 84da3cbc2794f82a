import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from core_runs import LOADS, environment, print_figures, run_session, sense_falls, simulate_free  # noqa: E402
from model.correction import CLK_PS, K_FAST, PIPELINE_CLK, PIPELINE_SENSE_PERIODS  # noqa: E402
from model.design import N_FAST, N_FINE, R_SIGMA, RANGE_C, TRIM_C, lock_band_c, typical_gain  # noqa: E402
from model.die import Die, ring_line, trip_code  # noqa: E402
from model.host import TYPICAL_LINE, CountLine, Host, c0_errors, farthest, fine_count, set_temperatures, step_across  # noqa: E402
from model.jitter import band_noise, edge_error  # noqa: E402

TEMPERATURES = [0, 20, 40, 60, 80, 100]
# The die at 1.8 V beside a corner at another supply gives only its line and its count over
# temperature, for which a cubic through four runs is enough.
NOMINAL_TEMPERATURES = [0, 35, 65, 100]
HOST_SEED = 1
NOMINAL_V = 1.8

# a C0 line that leaves more than this makes the host read the count at a third trim temperature
THIRD_COUNT_C = 0.5

# stage 4 of each ring, its input n3 held by a source
RINGS = ["sense", "ref"]
INPUT = {"sense": "xcore.xsense_n3", "ref": "xcore.xref_n3"}
OUTPUT = {"sense": "xcore.xsense_n4", "ref": "xcore.xref_n4"}

# Flicker noise below the fine conversion's own rate is left out with the lower bound. The spectrum runs
# well past the bandwidth of the fastest edge, which sets the upper bound of each integral.
NOISE_FROM_HZ = 1e4
NOISE_TO_HZ = 1e11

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
set wr_singlescale
set wr_vecnames
{runs}
quit
.endc
.end
"""

# Each threshold is kept in a control variable, because every analysis makes a new current plot.
# The input-referred spectrum sits in the plot before the integrated noise.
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
setplot previous
wrdata {tag}_sense_spectrum.txt inoise_spectrum
noise v({ref_output}) vref_input dec 20 {low} {high}
setplot previous
wrdata {tag}_ref_spectrum.txt inoise_spectrum
let sense_threshold = $sense_threshold
let ref_threshold = $ref_threshold
print sense_threshold ref_threshold > {tag}_noise.txt
destroy all"""


def noise_runs(env, supply):
    # threshold and input-referred noise spectrum of stage 4 of each ring at each temperature
    folder = Path(env["SIGNOFF_DIR"])
    runs = "\n".join(NOISE_RUN.format(temperature=temperature, tag=f"t{temperature}", top=supply - 0.2,
                                      low=NOISE_FROM_HZ, high=NOISE_TO_HZ,
                                      sense_input=INPUT["sense"], sense_output=OUTPUT["sense"],
                                      ref_input=INPUT["ref"], ref_output=OUTPUT["ref"])
                     for temperature in TEMPERATURES)
    deck = NOISE_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], supply=supply,
                             half=supply / 2, sense_input=INPUT["sense"], ref_input=INPUT["ref"],
                             loads=LOADS.format(core="tripsense_core", vss=0), runs=runs)
    outputs = [f"t{temperature}_{name}" for temperature in TEMPERATURES
               for name in ("noise", "sense_spectrum", "ref_spectrum")]
    run_session(deck, "model_noise", folder, outputs)
    return read_noise(folder, supply)


def read_noise(folder, supply):
    # {temperature: {ring: (threshold, frequency, input noise density)}}
    found = {}
    for temperature in TEMPERATURES:
        tag = f"t{temperature}"
        thresholds = measure.read_printed(Path(folder) / f"{tag}_noise.txt", ["sense_threshold", "ref_threshold"])
        found[temperature] = {}
        for ring in RINGS:
            threshold = thresholds[f"{ring}_threshold"]
            if not 0.2 < threshold < supply - 0.2:
                raise measure.MeasureError(f"{ring} stage threshold not found at {temperature} C")
            frequency, columns = measure.read_wrdata(Path(folder) / f"{tag}_{ring}_spectrum.txt", ["inoise_spectrum"])
            density = columns["inoise_spectrum"]
            if not np.all(density > 0):
                raise measure.MeasureError(f"{ring} stage noise not positive at {temperature} C")
            found[temperature][ring] = (threshold, frequency, density)
    return found


def edge_errors(folder, tag, supply, noise, windows):
    """rms time error of one edge of each ring's stage 4, an estimate.

    The input-referred noise at the threshold is integrated up to one over the mean transition time of
    the stage's input edges, and divided by the input's slope through the threshold.
    """
    columns = [f"v({INPUT[ring]})" for ring in RINGS]
    time, signals = measure.read_wrdata(Path(folder) / f"{tag}.txt", columns)
    errors, bandwidths = {}, {}
    for ring, column in zip(RINGS, columns):
        start, end = windows[ring]
        inside = (time > start) & (time < end)
        threshold, frequency, density = noise[ring]
        slopes = np.concatenate([measure.crossing_slopes(time[inside], signals[column][inside], threshold, rising)
                                 for rising in (True, False)])
        if slopes.size < 8:
            raise measure.MeasureError(f"{tag}: {slopes.size} {ring} stage edges, need 8")
        transition = measure.transition_times(time[inside], signals[column][inside], 0.1 * supply, 0.9 * supply)
        bandwidths[ring] = 1.0 / float(np.mean(transition))
        errors[ring] = edge_error(band_noise(frequency, density, bandwidths[ring], NOISE_FROM_HZ), slopes)
    return errors, bandwidths


def build_die(env, supply, corner, jitter=True):
    # the die at one supply; without jitter its runs skip the noise and the stage probes
    folder = env["SIGNOFF_DIR"]
    noise = noise_runs(env, supply) if jitter else None
    prefix = "t" if jitter else "n"
    temperatures = TEMPERATURES if jitter else NOMINAL_TEMPERATURES
    runs = [(f"{prefix}{temperature}", supply, temperature) for temperature in temperatures]
    edges = simulate_free(f"{'model' if jitter else 'nominal'} runs of the drawn core", runs, env,
                          probes=[INPUT[ring] for ring in RINGS] if jitter else ())
    columns = {name: [] for name in ["sense_period", "ref_period", "sense_offset", "ref_offset", "sense_fall_offset"]}
    if jitter:
        columns |= {"sense_edge_error": [], "ref_edge_error": []}
    bandwidths = {}
    for temperature in temperatures:
        tag = f"{prefix}{temperature}"
        sense, reference, sense_enable, ref_enable = edges[tag]
        for ring, ring_edges, enable in (("sense", sense, sense_enable), ("ref", reference, ref_enable)):
            period, offset = ring_line(ring_edges, enable)
            columns[f"{ring}_period"].append(period)
            columns[f"{ring}_offset"].append(offset)
        columns["sense_fall_offset"].append(ring_line(sense_falls(folder, tag, supply, sense_enable), sense_enable)[1])
        if jitter:
            windows = {"ref": (ref_enable, reference[-1]), "sense": (sense_enable, np.inf)}
            errors, bandwidths[temperature] = edge_errors(folder, tag, supply, noise[temperature], windows)
            for ring in RINGS:
                columns[f"{ring}_edge_error"].append(errors[ring])
    return Die(temperatures, lock_band_c=lock_band_c(corner), **columns), noise, bandwidths


def lead_margin(die, nominal):
    """Reference periods by which N' reaches the sense domain ahead of t_d, for a die 3 sigma low in R,
    at the lowest over the range. t_d follows the die's own 1.8 V trip point once corrected, and the
    pipeline is taken with the periods at the die's supply."""
    temperatures = np.array(TEMPERATURES, dtype=float)
    lead = nominal.trip_point(temperatures, N_FAST) * (1 - 3 * R_SIGMA) - K_FAST
    ref_period = die.ref_period(temperatures)
    sense_period = die.ratio_curve(temperatures) * ref_period
    pipeline = (PIPELINE_CLK * CLK_PS * 1e-12 + PIPELINE_SENSE_PERIODS * sense_period) / ref_period
    return float(np.min(lead)), float(np.min(lead - pipeline))


def count_term(nominal):
    """The error that the host's C0 line leaves at nominal supply, and whether a third trim count is read."""
    readings = [(temperature, fine_count(nominal, temperature)) for temperature in TRIM_C]
    targets = np.arange(RANGE_C[0], RANGE_C[1] + 0.5, 1.0)
    errors = c0_errors(nominal, CountLine(readings), typical_gain, targets)
    third = bool(np.max(np.abs(errors)) > THIRD_COUNT_C)
    if third:
        middle = (TRIM_C[0] + TRIM_C[1]) / 2
        readings.insert(1, (middle, fine_count(nominal, middle)))
        errors = c0_errors(nominal, CountLine(readings), typical_gain, targets)
    return targets, errors, third


def bend_pct(values):
    # largest departure of an inner point from the straight line through its neighbours
    values = np.asarray(values, dtype=float)
    middle = (values[:-2] + values[2:]) / 2
    return float(np.max(np.abs(values[1:-1] - middle) / middle) * 100)


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    corner = env.get("SIGNOFF_CORNER", "")
    seed = int(env.get("SIGNOFF_SEED") or 0) or HOST_SEED
    die, noise, bandwidths = build_die(env, supply, corner)
    nominal = die if supply == NOMINAL_V else build_die(env, NOMINAL_V, corner, jitter=False)[0]

    # rings alone, lock band left out
    grid = np.linspace(RANGE_C[0], RANGE_C[1], 101)
    slopes = die.trip_slope(grid, N_FINE)
    if not np.all(slopes > 0):
        raise measure.MeasureError("the fine trip code does not rise over the whole range")

    # fast step and nonlinearity of the free-running ratio, as the sweep takes them
    ratios = np.array([die.ratio_curve(temperature) for temperature in TEMPERATURES])
    inl, ratio_slope = measure.nonlinearity(TEMPERATURES, ratios)

    # the host's trim, then every set temperature of the range
    host = Host(seed)
    # resolution: the widest step between neighbouring fine codes' trips, lock band held
    code_trips = host.code_trips(die)
    trimmed = host.trim(die)
    targets = set_temperatures()
    errors = host.errors(die, trimmed, targets)
    # The typical line holds at nominal supply only, where the row takes the untrimmed error.
    untrimmed = host.errors(die, TYPICAL_LINE, targets) if supply == NOMINAL_V else None
    jitter_c = host.jitter_codes(die, np.array(TEMPERATURES, dtype=float)) / die.trip_slope(
        np.array(TEMPERATURES, dtype=float), N_FINE)

    for temperature in TEMPERATURES:
        print(f"ratio_{temperature}c = {die.ratio_curve(temperature):.7g}")
        print(f"fine_trip_point_{temperature}c = {die.trip_point(temperature, N_FINE):.7g}")
        for ring in RINGS:
            print(f"{ring}_threshold_{temperature}c = {noise[temperature][ring][0]:.4g}")
            print(f"{ring}_edge_bandwidth_ghz_{temperature}c = {1e-9 * bandwidths[temperature][ring]:.4g}")
            edge = die.sense_edge_error if ring == "sense" else die.ref_edge_error
            print(f"{ring}_edge_estimate_ps_{temperature}c = {1e12 * edge(temperature):.4g}")
    if die.lock_c is not None:
        print(f"lock_c = {die.lock_c:.4g}")
        # the fine step across the lock band, where the codes beside it trip inside the range
        try:
            print(f"fine_step_band_c = {step_across(code_trips, die.lock_c):g}")
        except ValueError as missing:
            print(f"fine step across the lock band not taken: {missing}")
    print(f"lock_band_c = {die.lock_band_c:g}")
    # the supply correction: the step of the die's own 1.8 V line, the lead of its count and its C0 line
    nominal_ratios = np.array([nominal.ratio_curve(temperature) for temperature in TEMPERATURES])
    _, nominal_slope = measure.nonlinearity(TEMPERATURES, nominal_ratios)
    lead, margin = lead_margin(die, nominal)
    count_targets, count_errors, third = count_term(nominal)
    # A part in use runs with the correction on, which adds the C0 line's error to the trim's. Both
    # hold at nominal supply only, where the trim is made.
    corrected = errors + np.interp(targets, count_targets, count_errors) if supply == NOMINAL_V else None
    if third:
        print(f"the host's C0 line through two counts left more than {THIRD_COUNT_C} C, so it reads a third")

    worst = int(np.argmax(np.abs(errors)))
    print(f"fine_err_worst_set_c = {targets[worst]:.2f}")
    print(f"fast_trip_code = {trip_code(die.trip_point(float(env['SIGNOFF_TEMP']), N_FAST))}")
    print_figures({
        "fine_step_c": float(np.max(np.diff(code_trips))),
        "fine_step_rings_c": float(np.max(1.0 / slopes)),
        "fast_step_c": measure.fast_step(N_FAST, ratio_slope),
        "inl_c": inl,
        "trim_slope_codes_per_c": trimmed.slope,
        "trim_code_0c": trimmed.code(RANGE_C[0]),
        "trim_code_100c": trimmed.code(RANGE_C[1]),
        "fine_err_c": farthest(errors),
        "jitter_estimate_c_rms": float(np.max(jitter_c)),
        "fast_step_corrected_c": measure.fast_step(N_FAST, nominal_slope),
        "lead_periods_3sigma": lead,
        "lead_margin_periods": margin,
        "count_line_err_c": farthest(count_errors),

        "sense_edge_bend_pct": bend_pct([die.sense_edge_error(t) for t in TEMPERATURES]),
        "ref_edge_bend_pct": bend_pct([die.ref_edge_error(t) for t in TEMPERATURES]),
    } | ({"fine_err_untrimmed_c": farthest(untrimmed), "fine_err_corrected_c": farthest(corrected)}
         if supply == NOMINAL_V else {}))
    if untrimmed is None:
        print(f"untrimmed error not taken at {supply:g} V, the typical line is set at {NOMINAL_V:g} V")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as error:
        raise SystemExit(f"model failed: {error}")
