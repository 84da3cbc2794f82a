import numpy as np

from .correction import K_FINE, c0_code, gain_code, mean_ref_count, n_prime_halves
from .curves import first_rises
from .design import C0_CURVATURE, CODES, N_FINE, RANGE_C, SET_STEP_C, TRIM_C
from .jitter import trip_jitter_codes

# trip search span, wide enough for an untrimmed die at a process corner
SEARCH_C = (RANGE_C[0] - 50.0, RANGE_C[1] + 50.0)
SEARCH_STEP_C = 0.005


class Line:
    """Code against temperature: code = at_zero + slope·T."""

    def __init__(self, at_zero, slope):
        self.at_zero, self.slope = float(at_zero), float(slope)

    @classmethod
    def through(cls, first, second):
        (t0, c0), (t1, c1) = first, second
        if t1 == t0:
            raise ValueError("a line needs two temperatures")
        slope = (c1 - c0) / (t1 - t0)
        return cls(c0 - slope * t0, slope)

    def code(self, temperature):
        return self.at_zero + self.slope * np.asarray(temperature, dtype=float)


class Host:
    """The host's side of the fine mode: conversions, the trim search and the set point for a temperature.

    Every conversion draws its jitter from the host's own generator, so a fixed seed repeats the run.
    """

    def __init__(self, seed, count=N_FINE, jitter=True):
        self.random = np.random.default_rng(seed)
        self.count = count
        self.jitter = jitter

    def jitter_codes(self, die, temperature):
        if not self.jitter:
            return np.zeros_like(np.asarray(temperature, dtype=float))
        code = die.trip_point(temperature, self.count)
        return trip_jitter_codes(die.sense_edge_error(temperature), die.ref_edge_error(temperature),
                                 self.count, code, die.ref_period(temperature))

    def draw(self, die, temperature):
        # one jitter draw for each temperature given, in codes
        sigma = np.asarray(self.jitter_codes(die, temperature), dtype=float)
        return np.where(sigma > 0, self.random.normal(0.0, np.where(sigma > 0, sigma, 1.0)), 0.0)

    def flag(self, die, temperature, code):
        return code < die.trip_point(temperature, self.count) + float(self.draw(die, temperature))

    def trip_code(self, die, temperature):
        # bisection over the code range, one conversion a step
        set_code, clear_code = -1, CODES
        while clear_code - set_code > 1:
            middle = (set_code + clear_code) // 2
            if self.flag(die, temperature, middle):
                set_code = middle
            else:
                clear_code = middle
        if set_code < 0 or clear_code >= CODES:
            raise ValueError(f"no trip code inside the code range at {temperature} C")
        return set_code

    def trim(self, die, temperatures=TRIM_C):
        # The search ends on the highest set code, which lies half a code under M* on average.
        points = [(temperature, self.trip_code(die, temperature) + 0.5) for temperature in temperatures]
        return Line.through(*points)

    def trip_temperatures(self, die, codes):
        """Where M* first rises through each code, on a grid fine against the lock band."""
        grid = np.arange(SEARCH_C[0], SEARCH_C[1] + SEARCH_STEP_C / 2, SEARCH_STEP_C)
        found = first_rises(grid, die.trip_point(grid, self.count), codes)
        if np.any(np.isnan(found)):
            raise ValueError(f"a code is not crossed between {SEARCH_C[0]} and {SEARCH_C[1]} C")
        return found

    def code_trips(self, die, span=RANGE_C):
        """Trip temperatures of the codes whose trips lie inside the span."""
        first = np.ceil(float(die.trip_point(span[0], self.count)))
        last = np.floor(float(die.trip_point(span[1], self.count)))
        if last - first < 1:
            raise ValueError(f"fewer than two codes trip between {span[0]} and {span[1]} C")
        return self.trip_temperatures(die, np.arange(first, last + 1))


    def errors(self, die, line, temperatures):
        # trip temperature for the whole code that the host programs at each set temperature, one draw each
        temperatures = np.asarray(temperatures, dtype=float)
        codes = whole_code(line.code(temperatures)) - self.draw(die, temperatures)
        return self.trip_temperatures(die, codes) - temperatures


class CountLine:
    """The host's C0 against temperature: ln C through its trim readings, with the design's quadratic
    term added between two of them, or exactly through three."""

    def __init__(self, points, curvature=C0_CURVATURE):
        temperatures = np.array([t for t, _ in points], dtype=float)
        logs = np.log([c for _, c in points])
        if len(points) == 2:
            slope = (logs[1] - logs[0]) / (temperatures[1] - temperatures[0])
            self.curve = np.poly1d([curvature, slope - curvature * temperatures.sum(),
                                    logs[0] - slope * temperatures[0] + curvature * temperatures.prod()])
        elif len(points) == 3:
            self.curve = np.poly1d(np.polyfit(temperatures, logs, 2))
        else:
            raise ValueError("the host reads its count at two or three temperatures")

    def count(self, temperature):
        return np.exp(self.curve(temperature))


def fine_count(die, temperature):
    # the control's fine count at nominal supply, whole, with the ring's phase averaged
    return np.rint(mean_ref_count(die.ref_period(temperature), fine=True)).astype(int)


def c0_errors(die, line, gain_at, temperatures, span_c=2.0, step_c=0.005):
    """Trip error at nominal supply, in C, that the host's C0 leaves against the die's own count.

    At each set temperature the host programs the line's C0 and the gain, and the die's count runs
    with its own temperature, so the trip lands where the corrected M* reaches the code that the
    die would trip at with the correction off. The ratio is taken without the lock band.
    """
    offsets = np.arange(-span_c, span_c + step_c / 2, step_c)
    errors = []
    for temperature in temperatures:
        c0_q4, g_q14 = c0_code(line.count(temperature)), gain_code(gain_at(temperature))
        target = float(die.corrected_trip_point(temperature, 2 * N_FINE, held=False))
        around = temperature + offsets
        counts = fine_count(die, around)
        points = die.corrected_trip_point(around, n_prime_halves(N_FINE, counts, c0_q4, g_q14), held=False)
        found = first_rises(offsets, points, target)[0]
        if np.isnan(found):
            raise ValueError(f"the corrected trip at {temperature} C lies beyond {span_c} C")
        errors.append(found)
    return np.array(errors)


def pinned_gain(counts, codes, nominal):
    """The host's g at one trim temperature: the slope of ln M* against ln C through the nominal point.

    counts and codes map each supply to the reference count C and the trip point (the fine trip
    code plus one half) that the host read there with the correction off.
    """
    if nominal not in counts or len(counts) < 2 or set(counts) != set(codes):
        raise ValueError("a gain needs the nominal supply and one more, each with a count and a code")
    x = np.array([np.log(counts[supply] / counts[nominal]) for supply in counts if supply != nominal])
    y = np.array([np.log(codes[supply] / codes[nominal]) for supply in counts if supply != nominal])
    if not np.all(np.isfinite(x)) or not np.any(x != 0):
        raise ValueError("the counts do not move with the supply")
    return float(np.sum(x * y) / np.sum(x * x))


def whole_code(code):
    """The host programs the nearest whole code, a half rounded up."""
    return np.floor(np.asarray(code, dtype=float) + 0.5)


def set_temperatures(step=SET_STEP_C):
    return np.round(np.arange(RANGE_C[0], RANGE_C[1] + step / 2, step), 6)


# The untrimmed part is set by the typical die's line at 1.8 V, typed in from the model bench's trim
# at tt without mismatch on the extracted core (trim_code_0c and trim_code_100c), so that run's untrimmed
# error matches its trimmed one until the design moves.
TYPICAL_LINE = Line.through((0.0, 2851.5), (100.0, 4084.5))


def step_across(trips, temperature):
    """Step between the trips of the two neighbouring codes on either side of a temperature."""
    after = int(np.searchsorted(trips, temperature))
    if after == 0 or after == len(trips):
        raise ValueError(f"no code trips on both sides of {temperature} C")
    return float(trips[after] - trips[after - 1])


def farthest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])
