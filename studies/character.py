import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from core_runs import environment, print_figures, run_core  # noqa: E402

TEMPERATURES = [0, 25, 50, 75, 100]
SUPPLIES = [1.62, 1.8, 1.98]


def main():
    env = environment()
    runs = [(f"v{supply}_t{temperature}", supply, temperature) for supply in SUPPLIES for temperature in TEMPERATURES]
    periods = run_core("characterisation of both rings", runs, 1100, env)
    figures = {}
    for index, ring in enumerate(("sense", "ref")):
        table = {supply: np.array([periods[f"v{supply}_t{t}"][index] for t in TEMPERATURES]) for supply in SUPPLIES}
        nominal = table[1.8]
        figures[f"{ring}_mhz_25c"] = 1e-6 / nominal[1]
        curve = np.polyfit(TEMPERATURES, np.log(nominal), 2)
        figures[f"{ring}_tc_pct_per_c"] = 100 * (curve[1] + 2 * curve[0] * 50)
        for end, column in (("0c", 0), ("100c", -1)):
            slope = (np.log(table[1.98][column]) - np.log(table[1.62][column])) / 0.36
            figures[f"{ring}_dlnt_dv_{end}"] = slope
        for supply in SUPPLIES:
            curve = np.polyfit(TEMPERATURES, np.log(table[supply]), 2)
            figures[f"{ring}_curvature_{str(supply).replace('.', 'v')}_ppm"] = 1e6 * curve[0]
    ratio = np.array([periods[f"v1.8_t{t}"][0] / periods[f"v1.8_t{t}"][1] for t in TEMPERATURES])
    inl, slope = measure.nonlinearity(TEMPERATURES, ratio)
    figures["ratio_0c"] = ratio[0]
    figures["ratio_100c"] = ratio[-1]
    figures["ratio_slope_pct_per_c"] = 100 * slope / ratio.mean()
    figures["ratio_inl_c"] = inl
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
