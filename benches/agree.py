import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from conversion_runs import SEARCH, corrected_model_trip, read_conversions, run_side_by_side, stop_ns, whole_deck  # noqa: E402
from core_runs import environment, print_figures  # noqa: E402
from model.design import N_FAST  # noqa: E402
from model.die import trip_code  # noqa: E402

# m + 2 is the search's last conversion
SEARCH_CONVERSIONS = 3


def search(model_code, flags):
    """Codes of the search and the transistors' trip code less the model's, from the flags in order.

    m first, then m + 1 after a set flag or m - 1 after a clear one, and m + 2 after m + 1 set.
    A miss beyond m - 1 or m + 1 gives -2 or 2.
    """
    flags = list(flags)
    if len(flags) < 2:
        raise measure.MeasureError(f"{len(flags)} conversions, the search needs two or three")
    if not flags[0]:
        codes, difference = [model_code, model_code - 1], (-1 if flags[1] else -2)
    elif not flags[1]:
        codes, difference = [model_code, model_code + 1], 0
    else:
        codes = [model_code, model_code + 1, model_code + 2]
        difference = 2 if len(flags) > 2 and flags[2] else 1
    if len(flags) != len(codes):
        raise measure.MeasureError(f"the host ran {len(flags)} conversions where the flags call for {len(codes)}")
    return codes, difference


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])

    # the model's corrected fast trip code from its own core runs at the corner's supply and at 1.8 V
    corner, nominal, (point, count, c0_q4, g_q14, half) = corrected_model_trip(env, "agree")
    code = trip_code(point)

    # the search on the whole circuit, from m, with the same count and gain programmed
    stop = stop_ns(N_FAST, corner.sense_period * half / (2 * N_FAST), SEARCH_CONVERSIONS)
    deck = whole_deck("tripsense whole circuit: corrected fast conversions searching the trip code around the model's",
                      env, SEARCH, code, stop, "search_figures.txt", c0_q4, g_q14)
    if run_side_by_side({"search": deck}, folder):
        raise SystemExit("ngspice failed, see search.log")
    conversions = read_conversions(folder / "search_figures.txt", supply)
    codes, difference = search(code, [flag for flag, _ in conversions])

    figures = {
        "code_diff_lsb": difference,
        "model_code": code,
        "model_trip_point": point,
        "model_sense_ns": 1e9 * corner.sense_period,
        "model_ref_ns": 1e9 * corner.ref_period,
        "model_ref_ns_1v8": 1e9 * nominal.ref_period,
        "model_count": count,
        "c0_code": c0_q4,
        "gain_code": g_q14,
        "model_half_count": half,
        "uncorrected_trip_point": float(corner.trip_point(2 * N_FAST)),
    }
    for number, (setpoint, (flag, latency)) in enumerate(zip(codes, conversions), start=1):
        figures[f"code_{number}"] = setpoint
        figures[f"flag_{number}"] = flag
        figures[f"latency_us_{number}"] = latency
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
