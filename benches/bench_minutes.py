import os
import sys
from pathlib import Path


def run_minutes(folder):
    # a run folder's files are written from the start of its simulation to the end
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"{folder}: too few files to time")
    return (max(times) - min(times)) / 60, min(times), max(times)


def main(spec):
    benches = sorted(path for path in Path(spec).iterdir() if path.is_dir())
    if not benches:
        raise SystemExit(f"no bench folders under {spec}")
    rows = []
    for bench in benches:
        runs = [run_minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise SystemExit(f"{bench}: no runs")
        rows.append((bench.name, len(runs), max(run[0] for run in runs), sum(run[0] for run in runs),
                     min(run[1] for run in runs), max(run[2] for run in runs)))
    start = min(row[4] for row in rows)
    end = max(row[5] for row in rows)
    print(f"{'bench':12} {'runs':>5} {'longest':>8} {'cpu':>8}")
    for name, count, longest, total, _, _ in rows:
        print(f"{name:12} {count:5d} {longest:8.2f} {total:8.2f}")
    print(f"{'all':12} {sum(row[1] for row in rows):5d} {(end - start) / 60:8.2f} {sum(row[3] for row in rows):8.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        raise SystemExit("usage: bench_minutes.py SIGNOFF_SPEC_FOLDER")
    main(sys.argv[1])
