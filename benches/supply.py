import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from core_runs import CLOCKS, ENABLE_NS, environment, print_figures, simulate_core  # noqa: E402
from model.correction import K_FAST, K_FINE, N_FAST, N_FINE, c0_code, gain_code, n_prime_halves  # noqa: E402
from model.curves import first_rises  # noqa: E402
from model.design import RUN_TO_ENABLE_NS  # noqa: E402
from model.die import Rings, ring_line, trip_code  # noqa: E402
from model.host import pinned_gain  # noqa: E402

SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]
NOMINAL = 1.8
RISE = 2.0
GRID_V = np.round(np.arange(SUPPLIES[0], SUPPLIES[-1] + 0.0005, 0.001), 3)

# The schematic view runs at tt, and the extracted core at the process corners, where eight reference
# edges at ss and 1.62 V take about 1.2 us.
STOP_NS = {"schematic": 800, "extracted": 1400}

# trip search around the row's temperature
SEARCH_C = 40.0
SEARCH_STEP_C = 0.01

# These runs take their offsets from the enables' source edge, and the enables cross 0.28 ns after it.
RUN_EDGE_NS = RUN_TO_ENABLE_NS - 0.28


def rings_of(folder, tag, supply):
    time, columns = measure.read_wrdata(Path(folder) / f"{tag}.txt", CLOCKS)
    start = ENABLE_NS * 1e-9
    sense, reference = columns["v(sense_clk)"], columns["v(ref_clk)"]
    rises = measure.crossings(time, sense, supply / 2, True)
    falls = measure.crossings(time, sense, supply / 2, False)
    refs = measure.crossings(time, reference, supply / 2, True)
    try:
        sense_period, rise_offset = ring_line(rises[rises > start], start)
        fall_period, fall_offset = ring_line(falls[falls > start], start)
        ref_period, ref_offset = ring_line(refs[refs > start], start)
    except ValueError as error:
        raise measure.MeasureError(f"{tag}: {error}") from None
    if abs(fall_period / sense_period - 1) > 1e-3:
        raise measure.MeasureError(f"{tag}: the sensing ring's falls and rises keep different periods")
    return Rings(sense_period, rise_offset, fall_offset, ref_period, ref_offset, RUN_EDGE_NS * 1e-9)


class Fitted:
    """Each ring quantity over the supply at one temperature: logs of the periods and the offsets, quadratic."""

    NAMES = ["sense_period", "rise_offset", "fall_offset", "ref_period", "ref_offset"]
    LOGS = {"sense_period", "ref_period"}

    def __init__(self, rings_by_supply):
        supplies = sorted(rings_by_supply)
        if len(supplies) < 3:
            raise measure.MeasureError("a fit over the supply needs three supplies or more")
        self.curves = {}
        for name in self.NAMES:
            values = np.array([getattr(rings_by_supply[supply], name) for supply in supplies])
            self.curves[name] = np.polyfit(supplies, np.log(values) if name in self.LOGS else values, 2)

    def __call__(self, supply):
        values = {name: np.polyval(curve, supply) for name, curve in self.curves.items()}
        return Rings(**{name: float(np.exp(value) if name in self.LOGS else value) for name, value in values.items()},
                     run_edge=RUN_EDGE_NS * 1e-9)


def blend(low, high, share):
    # the rings a share of the way from one temperature to the next, straight on beyond them
    values = {}
    for name in Fitted.NAMES:
        a, b = getattr(low, name), getattr(high, name)
        values[name] = np.exp(np.log(a) + share * np.log(b / a)) if name in Fitted.LOGS else a + share * (b - a)
    return Rings(**values, run_edge=low.run_edge)


def host_gain(rings_at):
    """g as the host measures it at this temperature: fine trip codes and fine counts at three supplies."""
    counts = {supply: rings_at(supply).count(K_FINE) for supply in (SUPPLIES[0], NOMINAL, SUPPLIES[-1])}
    codes = {supply: trip_code(rings_at(supply).trip_point(2 * N_FINE)) + 0.5 for supply in counts}
    return pinned_gain(counts, codes, NOMINAL)


def trip_over_supply(low, high, temperature, c0_q4, g_q14, supplies=GRID_V):
    """Trip temperature at each supply for the code that trips at the temperature at nominal supply.

    low and high are the fitted rings at the temperature and RISE above it. The count, N' and the
    conversion's M* are taken at every step of the search, so the count's own steps are kept.
    """
    target = low(NOMINAL).trip_point(2 * N_FAST)
    offsets = np.arange(-SEARCH_C, SEARCH_C + SEARCH_STEP_C / 2, SEARCH_STEP_C)
    trips = []
    for supply in supplies:
        rings = blend(low(supply), high(supply), offsets / RISE)
        points = rings.trip_point(n_prime_halves(N_FAST, rings.count(K_FAST), c0_q4, g_q14))
        found = first_rises(offsets, points, target)[0]
        if np.isnan(found):
            raise measure.MeasureError(f"the trip at {supply} V lies beyond {SEARCH_C} C of {temperature} C")
        trips.append(temperature + found)
    return np.array(trips)


def main(view):
    env = environment()
    temperature = float(env["SIGNOFF_TEMP"])
    runs = []
    for supply in SUPPLIES:
        runs.append((f"v{supply}_t0", supply, temperature))
        runs.append((f"v{supply}_t1", supply, temperature + RISE))
    simulate_core("trip shift over the supply range", runs, STOP_NS[view], env, view=view)
    points = [{supply: rings_of(env["SIGNOFF_DIR"], f"v{supply}_t{index}", supply) for supply in SUPPLIES}
              for index in (0, 1)]
    low, high = Fitted(points[0]), Fitted(points[1])

    # the die's own count and gain at nominal supply, as the host trims it
    c0 = low(NOMINAL).count(K_FAST)
    gain = host_gain(low)
    c0_q4, g_q14 = c0_code(c0), gain_code(gain)

    corrected = trip_over_supply(low, high, temperature, c0_q4, g_q14)
    uncorrected = trip_over_supply(low, high, temperature, 0, 0)
    nominal = int(np.argmin(np.abs(GRID_V - NOMINAL)))
    for supply in SUPPLIES:
        index = int(np.argmin(np.abs(GRID_V - supply)))
        key = str(supply).replace(".", "v")
        print(f"trip_offset_{key}_c = {corrected[index] - corrected[nominal]:.4g}")
        print(f"trip_offset_uncorrected_{key}_c = {uncorrected[index] - uncorrected[nominal]:.4g}")
        print(f"count_{key} = {points[0][supply].count(K_FAST)}")
    print(f"c0 = {c0}")
    print(f"gain = {gain:.5g}")
    print_figures({
        "shift_c": float(np.ptp(corrected)),
        "shift_uncorrected_c": float(np.ptp(uncorrected)),
        "largest_jump_c": float(np.max(np.abs(np.diff(corrected)))),
    })


if __name__ == "__main__":
    # the schematic view by default, or the extracted core where the bench lists it
    if len(sys.argv) > 2 or sys.argv[1:] not in ([], ["schematic"], ["extracted"]):
        raise SystemExit("usage: supply.py [schematic|extracted]")
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "schematic")
    except (measure.MeasureError, ValueError) as error:
        raise SystemExit(f"measure failed: {error}")
