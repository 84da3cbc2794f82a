import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from core_runs import LOADS, environment  # noqa: E402

# Where the period ratio passes each fraction (found by a coarse run), the core runs at fine steps on both
# sides, each long enough for several beats of the unlocked rings. A lock shows as a step whose phase stops
# slipping, its ratio on the fraction while the line through the outer steps passes beside it.

# 10 ohm a rail is an estimate of the drawn core's met1 rails and the supply routing: met1 at 0.125 ohm a
# square, a 2 um rail along the 237 um row fed from one end (15 ohm end to end, about 5 ohm to the mean
# stage) and about 3 ohm of routing. `signoff sim ... --at rail_ohm=N` replaces it.
RAIL_OHM = 10.0

FRACTIONS = [Fraction(1, 2), Fraction(3, 5), Fraction(2, 3), Fraction(3, 4)]
RANGE_C = (0.0, 100.0)

# coarse run
COARSE_C = [-10, 15, 40, 65, 90, 115]
COARSE_NS = 1000
WINDOW_EDGES = 10
# A coarse step whose slower ring leaves fewer edges than that after the settling runs again, long enough
# for WINDOW_EDGES periods of the slowest period it did show (one of them for the phase at the window's
# start), with a quarter to spare because that period comes from only a few edges.
WINDOW_MARGIN = 1.25

# fine steps
STEP_C = 0.25
STEPS = 4
MEASURED_BEATS = 3
# A step sticks when its phase slips by under this share of the beats that the coarse run plans.
STICK_SHARE = 0.1

# Phase pull: over p reference periods of a p/q crossing the sensing ring advances by q periods plus a
# slip that depends on the rings' relative phase. Pooled over the steps, each with its own mean taken out,
# the spread of that advance over the phase is the detuning that a lock can hold (first order), which over
# the advance's slope against temperature gives the band in C, also where it is far narrower than a step.
PULL_HARMONICS = 3

# timing
ENABLE_NS = 144.0
SETTLE_NS = 300.0
SESSIONS = 4

DECK = """injection locking of the two rings through the core's supply rails
.include {header}
.include {netlist}

* core rails through the estimated rail resistance
vsupply supply 0 {supply}
rrail_vdd supply vdd {ohm}
rrail_vss vss 0 {ohm}

* drivers and counter loads on their own supply
vdig vdig 0 {supply}
vbias_source bias_source 0 pwl(0 0 48n 0 48.2n {supply})
vring_source ring_source 0 pwl(0 0 {enable}n 0 {enable_end}n {supply})
rbias_source bias_source bias_drive 200
rring_source ring_source ring_drive 200
xbias_driver bias_drive 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_driver ring_drive 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_driver ring_drive 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2

* The clock buffers share the core's rails as in tripsense_analog, so their edge currents couple too.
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
tran 50p {stop}n 0 100p
wrdata {tag}.txt {saves}
destroy all"""

CLOCKS = ["v(sense_clk)", "v(ref_clk)"]
RAILS = ["v(vdd)", "v(vss)"]


def rail_ohm():
    value = float(os.environ.get("SIGNOFF_RAIL_OHM", RAIL_OHM))
    if not value > 0:
        raise SystemExit(f"rail resistance {value} ohm is not positive")
    return value


def fraction_name(fraction):
    return f"lock_{fraction.numerator}_{fraction.denominator}"


def session_decks(jobs, env, supply, ohm, saves):
    # longest first, each to the session with the least simulated time
    sessions = [[] for _ in range(min(SESSIONS, len(jobs)))]
    for job in sorted(jobs, key=lambda job: -job[2]):
        min(sessions, key=lambda session: sum(stop for _, _, stop in session)).append(job)
    decks = []
    for session in sessions:
        runs = "\n".join(RUN.format(tag=tag, temperature=f"{temperature:.4f}", stop=f"{stop:.0f}", saves=saves)
                         for tag, temperature, stop in session)
        decks.append(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], supply=supply,
                                 ohm=ohm, enable=ENABLE_NS, enable_end=ENABLE_NS + 0.2, saves=saves, runs=runs,
                                 loads=LOADS.format(core="tripsense_core", vss="vss")))
    return decks


def run_sessions(name, jobs, env, supply, ohm, names):
    # jobs: (tag, temperature, stop_ns); one ngspice a session, at most SESSIONS at a time
    folder = Path(env["SIGNOFF_DIR"])
    decks = session_decks(jobs, env, supply, ohm, " ".join(names))
    paths = []
    for index, text in enumerate(decks):
        path = folder / f"{name}_{index}.sp"
        path.write_text(text)
        paths.append(path)

    def simulate(path):
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        (folder / f"{path.stem}.log").write_text(result.stdout + result.stderr)
        return result.returncode

    with ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        codes = list(pool.map(simulate, paths))
    failed = [path.stem for path, code in zip(paths, codes) if code != 0]
    if failed:
        raise SystemExit(f"ngspice failed, see {' '.join(name + '.log' for name in failed)}")


def read_run(folder, tag, stop_ns, names):
    time, columns = measure.read_wrdata(folder / f"{tag}.txt", names)
    # a tran that gives up early still writes what it has
    if time[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise SystemExit(f"{tag}: simulation ended at {time[-1] * 1e9:.1f} ns of {stop_ns:.0f} ns")
    return time, columns


def clock_edges(time, columns, supply):
    start = (ENABLE_NS + SETTLE_NS) * 1e-9
    return [measure.edges_after(time, columns[name], supply / 2, start) for name in CLOCKS]


def window_periods(sense, reference, start, needed=WINDOW_EDGES):
    periods = []
    for edges in (sense[sense >= start], reference[reference >= start]):
        if edges.size < needed:
            raise measure.MeasureError(f"{edges.size} edges in the window, need {needed}")
        periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    return periods


def window_edges(sense, reference, start):
    return min(np.count_nonzero(sense >= start), np.count_nonzero(reference >= start))


def coarse_stop_ns(sense, reference, start):
    # window for WINDOW_EDGES edges of the slower ring, from the two or more edges of a short window
    slowest = max(window_periods(sense, reference, start, needed=2))
    return float(np.ceil((start + WINDOW_MARGIN * WINDOW_EDGES * slowest) * 1e9 / 10) * 10)


def coarse_run(env, supply, ohm):
    jobs = [(f"coarse_{index}", temperature, COARSE_NS) for index, temperature in enumerate(COARSE_C)]
    run_sessions("coarse", jobs, env, supply, ohm, CLOCKS + RAILS)
    folder = Path(env["SIGNOFF_DIR"])
    settled = (ENABLE_NS + SETTLE_NS) * 1e-9

    # steps too short for their slower ring, again with a window sized from its period
    longer = []
    for position, (tag, temperature, stop_ns) in enumerate(jobs):
        time, columns = read_run(folder, tag, stop_ns, CLOCKS + RAILS)
        edges = clock_edges(time, columns, supply)
        if window_edges(*edges, settled) < WINDOW_EDGES:
            stop_ns = coarse_stop_ns(*edges, settled)
            print(f"coarse step at {temperature:g} C: {window_edges(*edges, settled)} edges in {COARSE_NS} ns, "
                  f"again over {stop_ns:.0f} ns")
            longer.append(position)
            jobs[position] = (f"{tag}_long", temperature, stop_ns)
    if longer:
        run_sessions("coarse_long", [jobs[position] for position in longer], env, supply, ohm, CLOCKS + RAILS)

    sense, ratio, ripple = [], [], []
    for tag, _, stop_ns in jobs:
        time, columns = read_run(folder, tag, stop_ns, CLOCKS + RAILS)
        periods = window_periods(*clock_edges(time, columns, supply), settled)
        sense.append(periods[0])
        ratio.append(periods[0] / periods[1])
        core_supply = (columns["v(vdd)"] - columns["v(vss)"])[time > settled]
        ripple.append(core_supply.max() - core_supply.min())
    # quadratics through the coarse points
    ratio_fit = np.polynomial.Polynomial.fit(COARSE_C, ratio, 2)
    sense_fit = np.polynomial.Polynomial.fit(COARSE_C, sense, 2)
    if not np.all(ratio_fit.deriv()(np.linspace(COARSE_C[0], COARSE_C[-1], 50)) > 0):
        raise measure.MeasureError("the coarse ratio does not rise over the whole span")
    return ratio_fit, sense_fit, max(ripple), max(stop for _, _, stop in jobs)


def crossing(ratio_fit, fraction):
    # inside the coarse span only
    roots = (ratio_fit - float(fraction)).roots()
    found = [root.real for root in roots if abs(root.imag) < 1e-9 and COARSE_C[0] <= root.real <= COARSE_C[-1]]
    return found[0] if len(found) == 1 else None


def plan_steps(fraction, temperature, ratio_fit, sense_fit):
    # one beat of pull-in, then the measured beats
    steps = []
    for index in list(range(-STEPS, 0)) + list(range(1, STEPS + 1)):
        step_temperature = temperature + index * STEP_C
        beat_ns = 1e9 * sense_fit(step_temperature) / (
            fraction.denominator * abs(ratio_fit(step_temperature) - float(fraction)))
        start_ns = ENABLE_NS + SETTLE_NS + beat_ns
        stop_ns = np.ceil((start_ns + MEASURED_BEATS * beat_ns) / 10) * 10
        steps.append((index, step_temperature, start_ns, stop_ns))
    return steps


def step_label(index):
    return f"below_{-index}" if index < 0 else f"above_{index}"


def phase_advances(sense, reference, start, fraction):
    """Phase of the sensing ring, in its periods, at every p-th reference edge after start, and its
    advance over the next p reference periods."""
    reference = reference[(reference >= start) & (reference > sense[0]) & (reference < sense[-1])]
    marks = reference[::fraction.numerator]
    if marks.size < 3:
        raise measure.MeasureError(f"{marks.size} reference marks in the window, need 3")
    phase = np.interp(marks, sense, np.arange(sense.size, dtype=float))
    return np.mod(phase[:-1], 1.0), np.diff(phase)


def pull_spread(groups, harmonics=PULL_HARMONICS):
    """Peak-to-peak of the advance against phase and its uncertainty from the fit's residue.

    groups: (phase, advance) of each step. One Fourier series in the phase serves every step, with an
    offset of each step's own.
    """
    columns, offsets = [], []
    for index, (phase, _) in enumerate(groups):
        own = np.zeros((phase.size, len(groups)))
        own[:, index] = 1.0
        offsets.append(own)
        columns.append(np.column_stack([f(2 * np.pi * k * phase) for k in range(1, harmonics + 1)
                                        for f in (np.sin, np.cos)]))
    design = np.hstack([np.vstack(offsets), np.vstack(columns)])
    advance = np.concatenate([advance for _, advance in groups])
    if advance.size <= design.shape[1] + 2:
        raise measure.MeasureError(f"{advance.size} phase marks for {design.shape[1]} terms")
    coefficients, _, rank, _ = np.linalg.lstsq(design, advance, rcond=None)
    if rank < design.shape[1]:
        raise measure.MeasureError("the steps do not cover the phase")
    residue = advance - design @ coefficients
    variance = np.sum(residue ** 2) / (advance.size - design.shape[1])
    covariance = variance * np.linalg.inv(design.T @ design)
    series = coefficients[len(groups):]
    grid = np.linspace(0.0, 1.0, 721, endpoint=False)
    shape = np.column_stack([f(2 * np.pi * k * grid) for k in range(1, harmonics + 1) for f in (np.sin, np.cos)])
    curve = shape @ series
    spread_error = 2 * np.sqrt(np.sum(np.diag(covariance)[len(groups):]))
    return float(curve.max() - curve.min()), float(spread_error)


def judge(fraction, steps, results, ratio_fit, coarse_c, pulls=None):
    # results: index -> (ratio, counted beats)
    target = float(fraction)
    temperatures = np.array([temperature for _, temperature, _, _ in steps])
    ratios = np.array([results[index][0] for index, _, _, _ in steps])
    beats = np.array([results[index][1] for index, _, _, _ in steps])
    sticks = beats < STICK_SHARE * MEASURED_BEATS
    open_band = bool(sticks[0] or sticks[-1])
    if open_band:
        # A stuck outer step leaves no unlocked line through the outer steps, so the coarse fit stands in.
        print(f"{fraction} sticks out to the outer steps: its band is wider than printed")
        slope = ratio_fit.deriv()(coarse_c)
        line = ratio_fit(temperatures)
        crossing_c = coarse_c
    else:
        # line through the outer steps
        slope = (ratios[-1] - ratios[0]) / (temperatures[-1] - temperatures[0])
        line = ratios[0] + slope * (temperatures - temperatures[0])
        crossing_c = temperatures[0] + (target - ratios[0]) / slope
    # longest run of sticking steps, the two innermost being neighbours across the crossing
    longest = run = 0
    for stuck in sticks:
        run = run + 1 if stuck else 0
        longest = max(longest, run)
    # First-order (Adler) locking slows the beat to sqrt(x^2 - b^2) at an offset x from the crossing, so the
    # innermost steps give the half-width b of a band narrower than the step; it is a lower bound where they stick.
    inner = [position for position, (index, _, _, _) in enumerate(steps) if abs(index) == 1]
    offsets = (line[inner] - target) / slope
    pulled = (ratios[inner] - target) / slope
    half_square = np.mean(np.where(offsets * pulled > 0, offsets ** 2 - pulled ** 2, offsets ** 2))
    figures = {"temperature_c": crossing_c}
    for position, (index, _, _, _) in enumerate(steps):
        if abs(index) != STEPS:
            figures[f"{step_label(index)}_deviation_ppm"] = 1e6 * (ratios[position] - line[position]) / target
    for position, (index, _, _, _) in enumerate(steps):
        figures[f"{step_label(index)}_beats"] = beats[position]
    figures["lock_band_c"] = longest * STEP_C
    figures["band_open"] = float(open_band)
    figures["pull_band_c"] = 2 * np.sqrt(max(half_square, 0.0))
    if pulls is not None:
        # the advance over p reference periods is p/R, so its slope is -p/R^2 times the ratio's
        advance_slope = fraction.numerator * slope / target ** 2
        spread, error = pull_spread([pulls[index] for index, _, _, _ in steps])
        figures["phase_band_c"] = spread / abs(advance_slope)
        figures["phase_band_error_c"] = error / abs(advance_slope)
    return figures


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    ohm = rail_ohm()
    ratio_fit, sense_fit, ripple, coarse_ns = coarse_run(env, supply, ohm)
    figures = {"rail_ohm": ohm, "rail_ripple_mv": 1e3 * ripple, "lock_step_c": STEP_C,
               "coarse_longest_ns": coarse_ns}
    span = (RANGE_C[0] - STEPS * STEP_C, RANGE_C[1] + STEPS * STEP_C)
    plans = {}
    for fraction in FRACTIONS:
        temperature = crossing(ratio_fit, fraction)
        if temperature is None or not span[0] <= temperature <= span[1]:
            where = "outside the coarse run" if temperature is None else f"at {temperature:.1f} C"
            print(f"{fraction} passes {where}, outside {span[0]:g} to {span[1]:g} C at this corner")
            continue
        plans[fraction] = (temperature, plan_steps(fraction, temperature, ratio_fit, sense_fit))
    if not plans:
        raise measure.MeasureError("no fraction inside the range")
    # fine steps of every fraction, in one pool of sessions
    jobs = []
    for fraction, (_, steps) in plans.items():
        for index, temperature, _, stop_ns in steps:
            jobs.append((f"{fraction_name(fraction)}_{step_label(index)}", temperature, stop_ns))
    figures["lock_simulated_us"] = sum(stop for _, _, stop in jobs) / 1e3
    run_sessions("fine", jobs, env, supply, ohm, CLOCKS)
    folder = Path(env["SIGNOFF_DIR"])
    # ratio and counted beats of each step
    for fraction, (coarse_c, steps) in plans.items():
        results, pulls = {}, {}
        for index, _, start_ns, stop_ns in steps:
            tag = f"{fraction_name(fraction)}_{step_label(index)}"
            time, columns = read_run(folder, tag, stop_ns, CLOCKS)
            sense, reference = clock_edges(time, columns, supply)
            sense_period, reference_period = window_periods(sense, reference, start_ns * 1e-9)
            window = (stop_ns - start_ns) * 1e-9
            counted = window * abs(fraction.numerator / sense_period - fraction.denominator / reference_period)
            results[index] = (sense_period / reference_period, counted)
            pulls[index] = phase_advances(sense, reference, start_ns * 1e-9, fraction)
            # The long steps' waveforms run to hundreds of megabytes; their edges are kept instead.
            np.savez_compressed(folder / f"{tag}_edges.npz", sense=sense, reference=reference)
            (folder / f"{tag}.txt").unlink()
        for name, value in judge(fraction, steps, results, ratio_fit, coarse_c, pulls).items():
            figures[f"{fraction_name(fraction)}_{name}"] = value
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
