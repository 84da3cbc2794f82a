import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from model_bench import TEMPERATURES  # noqa: E402

NAMES = [f"ratio_{temperature}c" for temperature in TEMPERATURES] + ["inl_c", "fast_step_c"]


def main(folder):
    logs = sorted(Path(folder).glob("*_sample_*/command.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise SystemExit(f"no mismatch samples of the model bench under {folder}")
    table = np.array([[measure.read_printed(log, NAMES)[name] for name in NAMES] for log in logs])
    print("sample " + " ".join(f"{name:>11}" for name in NAMES))
    for log, row in zip(logs, table):
        print(f"{log.parent.name.rsplit('_', 1)[1]:>6} " + " ".join(f"{value:11.5f}" for value in row))
    for label, row in (("mean", table.mean(axis=0)), ("sigma", table.std(axis=0, ddof=1))):
        print(f"{label:>6} " + " ".join(f"{value:11.5f}" for value in row))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: mismatch_table.py FOLDER")
    try:
        main(sys.argv[1])
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
