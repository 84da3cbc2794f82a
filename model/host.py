import numpy as np

from .curves import first_rise
from .design import CODES, N_FINE, RANGE_C, TRIM_C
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
            return 0.0
        code = die.trip_point(temperature, self.count)
        return float(trip_jitter_codes(die.sense_edge_error(temperature), die.ref_edge_error(temperature),
                                       self.count, code, die.ref_period(temperature)))

    def draw(self, die, temperature):
        sigma = self.jitter_codes(die, temperature)
        return float(self.random.normal(0.0, sigma)) if sigma > 0 else 0.0

    def flag(self, die, temperature, code):
        return code < die.trip_point(temperature, self.count) + self.draw(die, temperature)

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

    def trip_temperature(self, die, code):
        grid = np.arange(SEARCH_C[0], SEARCH_C[1] + SEARCH_STEP_C / 2, SEARCH_STEP_C)
        found = first_rise(grid, die.trip_point(grid, self.count), code)
        if found is None:
            raise ValueError(f"code {code:.2f} is not crossed between {SEARCH_C[0]} and {SEARCH_C[1]} C")
        return found

    def errors(self, die, line, temperatures):
        # trip temperature for the line's code at each set temperature, less that temperature, one draw each
        errors = []
        for temperature in temperatures:
            code = float(line.code(temperature)) - self.draw(die, temperature)
            errors.append(self.trip_temperature(die, code) - temperature)
        return np.array(errors)


# The untrimmed part is set by the typical die's line at 1.8 V, typed in from the model bench's trim
# at tt without mismatch on the extracted core (trim_code_0c and trim_code_100c), so that run's untrimmed
# error matches its trimmed one until the design moves.
TYPICAL_LINE = Line.through((0.0, 2743.5), (100.0, 3935.5))


def farthest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])
