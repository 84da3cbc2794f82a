import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name)
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, columns[name]] for name in names}


def read_printed(path, names):
    # "name = value" lines of an ngspice print, each name exactly once
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in values:
            raise MeasureError(f"{path}: {match.group(1)} printed twice")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: unreadable {match.group(1)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {' '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: non-finite value")
    return values


def _spans(time, signal, level, rising):
    # index of the first sample of each pair that spans a crossing
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    before = signal[:-1] - level
    after = signal[1:] - level
    if rising:
        index = np.where((before < 0) & (after >= 0))[0]
    else:
        index = np.where((before > 0) & (after <= 0))[0]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return time, signal, index, slope


def crossings(time, signal, level, rising=True):
    time, signal, index, slope = _spans(time, signal, level, rising)
    return time[index] + (level - signal[index]) / slope


def crossing_slopes(time, signal, level, rising=True):
    # dV/dt of the sample pair that spans each crossing
    return _spans(time, signal, level, rising)[3]


def transition_times(time, signal, low, high):
    """10 to 90 % style times of each full edge between low and high, rising and falling together."""
    times = []
    for rising, first, second in ((True, low, high), (False, high, low)):
        starts = crossings(time, signal, first, rising)
        ends = crossings(time, signal, second, rising)
        for end in ends:
            before = starts[starts < end]
            # an edge is complete when its start follows the previous end
            if before.size and not np.any((ends > before[-1]) & (ends < end)):
                times.append(end - before[-1])
    if not times:
        raise MeasureError(f"no edge passes from {low:.3g} to {high:.3g} V")
    return np.array(times)


def edges_after(time, signal, level, start):
    edges = crossings(time, signal, level)
    return edges[edges > start]


def steady_period(edges, skip=3, minimum=4):
    edges = np.asarray(edges, dtype=float)
    if edges.size < skip + minimum + 1:
        raise MeasureError(f"{edges.size} edges, need {skip + minimum + 1}")
    used = edges[skip:]
    return (used[-1] - used[0]) / (used.size - 1)


def first_period_error_pct(edges, skip=3, minimum=4):
    edges = np.asarray(edges, dtype=float)
    steady = steady_period(edges, skip, minimum)
    return 100.0 * ((edges[1] - edges[0]) - steady) / steady


def linear_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 3:
        raise MeasureError("a linear fit needs three or more points of equal count")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point")
    slope, offset = np.polyfit(x, y, 1)
    return slope, offset


def nonlinearity(temps, ratios):
    slope, offset = linear_fit(temps, ratios)
    if slope == 0:
        raise MeasureError("flat ratio")
    residual = np.asarray(ratios, dtype=float) - (slope * np.asarray(temps, dtype=float) + offset)
    return float(np.max(np.abs(residual)) / abs(slope)), slope


def fast_step(count, slope):
    if count <= 0 or slope == 0 or not math.isfinite(slope):
        raise MeasureError("no step without a count and a slope")
    return 1.0 / (count * slope)


def trip_shift(ratios, nominal):
    # ratios: supply -> (R at T, R at T + dt, dt); trip temperature for the code set at nominal
    if nominal not in ratios or len(ratios) < 2:
        raise MeasureError("trip shift needs the nominal supply and one more")
    target = ratios[nominal][0]
    trips = {}
    for supply, (low, high, step) in ratios.items():
        slope = (high - low) / step
        if not slope > 0:
            raise MeasureError(f"ratio does not rise with temperature at {supply} V")
        trips[supply] = (target - low) / slope
    return max(trips.values()) - min(trips.values()), trips


def read_parameter(path, name):
    text = Path(path).read_text()
    found = re.findall(rf"\b{name}\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} found {len(found)} times")
    return int(found[0])
