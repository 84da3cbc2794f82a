import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from conversion_runs import FINE, model_trip, read_conversions, run_side_by_side, stop_ns, whole_deck  # noqa: E402
from core_runs import environment  # noqa: E402
from model.design import N_FINE  # noqa: E402

# set point against the model's fine trip code, and the flag that it must give
SIDES = {"below": (-2, 1), "above": (2, 0)}


def main():
    began = time.monotonic()
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])

    # the model's fine trip code from its own core run
    point, code, sense_period, _ = model_trip(env, N_FINE, "fine")
    lines = [f"fine_trip_point = {point:.6g}", f"fine_code = {code}"]

    # one fine conversion on each side, two ngspice side by side
    stop = stop_ns(N_FINE, sense_period, 1)
    decks = {side: whole_deck(f"tripsense whole circuit: one fine conversion {side} the model's trip code", env,
                              FINE, code + offset, stop, f"{side}_figures.txt")
             for side, (offset, _) in SIDES.items()}
    failed = run_side_by_side(decks, folder)

    # every outcome is recorded, a wrong flag and a failed run too
    errors = [f"error: {side}: ngspice failed, see {side}.log" for side in failed]
    wrong = 0
    for side, (offset, expected) in SIDES.items():
        lines.append(f"setpoint_{side} = {code + offset}")
        if side in failed:
            continue
        try:
            conversions = read_conversions(folder / f"{side}_figures.txt", supply)
            if len(conversions) != 1:
                raise measure.MeasureError(f"{len(conversions)} conversions, the host runs one")
        except measure.MeasureError as error:
            errors.append(f"error: {side}: {error}")
            continue
        flag, latency = conversions[0]
        lines += [f"flag_{side} = {flag}", f"latency_us_{side} = {latency:.6g}"]
        wrong += flag != expected
    lines += [f"wrong_flags = {wrong}", f"failed_runs = {len(errors)}",
              f"wall_minutes = {(time.monotonic() - began) / 60:.1f}"]
    (folder / "fine_run.txt").write_text("\n".join(lines + errors) + "\n")
    print("\n".join(lines))
    if errors:
        raise SystemExit("\n".join(errors))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
