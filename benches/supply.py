import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from core_runs import environment, print_figures, run_core  # noqa: E402

SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]
NOMINAL = 1.8
RISE = 2.0


def main():
    env = environment()
    temperature = float(env["SIGNOFF_TEMP"])
    runs = []
    for supply in SUPPLIES:
        runs.append((f"v{supply}_t0", supply, temperature))
        runs.append((f"v{supply}_t1", supply, temperature + RISE))
    periods = run_core("trip shift over the supply range", runs, 800, env)
    ratios = {}
    for supply in SUPPLIES:
        low = periods[f"v{supply}_t0"][0] / periods[f"v{supply}_t0"][1]
        high = periods[f"v{supply}_t1"][0] / periods[f"v{supply}_t1"][1]
        ratios[supply] = (low, high, RISE)
    shift, trips = measure.trip_shift(ratios, NOMINAL)
    for supply in SUPPLIES:
        print(f"trip_offset_{str(supply).replace('.', 'v')}_c = {trips[supply]:.4g}")
    print_figures({"shift_c": shift})


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
