import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from core_runs import OVERDRIVES, ROOT, environment, print_figures, read_overdrives, run_core, simulate_free  # noqa: E402
from model.die import ring_line  # noqa: E402

TEMPERATURES = [0, 20, 40, 60, 80, 100]


def ratios(periods, prefix, suffix):
    # each view's periods and ratio, printed for the plots and the mismatch table
    sense = np.array([periods[f"{prefix}{t}"][0] for t in TEMPERATURES])
    reference = np.array([periods[f"{prefix}{t}"][1] for t in TEMPERATURES])
    ratio = sense / reference
    for temperature, ratio_value, sense_value, reference_value in zip(TEMPERATURES, ratio, sense, reference):
        print(f"ratio{suffix}_{temperature}c = {ratio_value:.6g}")
        print(f"sense_ns{suffix}_{temperature}c = {1e9 * sense_value:.6g}")
        print(f"ref_ns{suffix}_{temperature}c = {1e9 * reference_value:.6g}")
    return sense, reference, ratio


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    count = measure.read_parameter(ROOT / "rtl" / "tripsense_ctrl.sv", "N_FAST")

    # schematic view: nonlinearity and the bias overdrives, which probe schematic devices
    runs = [(f"t{temperature}", supply, temperature) for temperature in TEMPERATURES]
    periods = run_core("sweep of the period ratio over temperature", runs, 1100, env, bias=True)
    overdrives = read_overdrives(runs, env)
    sense, _, ratio = ratios(periods, "t", "")
    inl, slope = measure.nonlinearity(TEMPERATURES, ratio)
    sense_inl, _ = measure.nonlinearity(TEMPERATURES, sense)
    figures = {
        "inl_c": inl,
        "sense_inl_c": sense_inl,
        "fast_step_schematic_c": measure.fast_step(count, slope),
        "ratio_slope_schematic_per_c": slope,
    }
    for name in OVERDRIVES:
        figures[f"{name}_min"] = min(overdrives[tag][name] for tag, _, _ in runs)

    # drawn core, extracted, each ring free-running: the step, the ratio's range and the nonlinearity
    # beside the schematic's
    runs = [(f"x{temperature}", supply, temperature) for temperature in TEMPERATURES]
    edges = simulate_free("sweep of the period ratio over temperature", runs, env)
    periods = {tag: (ring_line(sense, sense_enable)[0], ring_line(reference, ref_enable)[0])
               for tag, (sense, reference, sense_enable, ref_enable) in edges.items()}
    sense, reference, ratio = ratios(periods, "x", "_extracted")
    inl, slope = measure.nonlinearity(TEMPERATURES, ratio)
    figures.update({
        "inl_extracted_c": inl,
        "fast_step_c": measure.fast_step(count, slope),
        "ratio_slope_per_c": slope,
        "ratio_slope_pct": 100 * slope / ratio.mean(),
        "ratio_min": ratio.min(),
        "ratio_max": ratio.max(),
        "sense_mhz_min": 1e-6 / sense.max(),
        "ref_mhz_max": 1e-6 / reference.min(),
    })
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
