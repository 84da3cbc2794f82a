from dataclasses import dataclass

import numpy as np

from .correction import ref_count
from .curves import Spline, first_rise
from .design import LOCK_RATIO


def ring_line(edges, enable, skip=2):
    """Period and offset of a ring: its k-th rising edge after the enable lies at offset + k·period."""
    edges = np.asarray(edges, dtype=float) - enable
    if edges.size < skip + 6:
        raise ValueError(f"{edges.size} ring edges, need {skip + 6}")
    if np.any(edges <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("ring edges must follow the enable and each other")
    number = np.arange(1, edges.size + 1)[skip:]
    period, offset = np.polyfit(number, edges[skip:], 1)
    return float(period), float(offset)


def trip_point(count, sense_period, ref_period, sense_offset, ref_offset):
    """M* of the rings at one temperature (see Die)."""
    return count * sense_period / ref_period + (sense_offset - ref_offset) / ref_period


class Die:
    """One die's rings over temperature, each quantity read through a spline that passes every run.

    The counters close t_d on the N-th sensing edge and t_a on the M-th reference edge, so the flag
    is set while M·Tc + a_ref < N·Td + a_sense, that is for every code below

        M* = N·R + (a_sense - a_ref)/Tc,   R = Td/Tc.
    """

    def __init__(self, temperatures, sense_period, ref_period, sense_offset, ref_offset,
                 sense_edge_error=None, ref_edge_error=None, lock_band_c=0.0, sense_fall_offset=None):
        temperatures = np.asarray(temperatures, dtype=float)
        sense_period = np.asarray(sense_period, dtype=float)
        ref_period = np.asarray(ref_period, dtype=float)
        if np.any(sense_period <= 0) or np.any(ref_period <= 0):
            raise ValueError("ring periods must be positive")
        self.temperatures = temperatures
        self.ratio_curve = Spline(temperatures, sense_period / ref_period)
        self.ref_period = Spline(temperatures, ref_period)
        self.skew = Spline(temperatures, (np.asarray(sense_offset) - np.asarray(ref_offset)) / ref_period)
        # without its falls the ring is taken as symmetric, each fall half a period before its rise
        falls = np.asarray(sense_offset) - sense_period / 2 if sense_fall_offset is None else np.asarray(sense_fall_offset)
        self.fall_skew = Spline(temperatures, (falls - np.asarray(ref_offset)) / ref_period)
        zeros = np.zeros_like(temperatures)
        self.sense_edge_error = Spline(temperatures, zeros if sense_edge_error is None else sense_edge_error)
        self.ref_edge_error = Spline(temperatures, zeros if ref_edge_error is None else ref_edge_error)
        self.lock_band_c = lock_band_c
        grid = np.linspace(temperatures[0], temperatures[-1], 2001)
        self.lock_c = first_rise(grid, self.ratio_curve(grid), LOCK_RATIO)

    def ratio(self, temperature):
        # held at 1/2 where the rings lock
        ratio = np.asarray(self.ratio_curve(temperature), dtype=float)
        if self.lock_c is None or self.lock_band_c <= 0:
            return ratio
        held = np.abs(np.asarray(temperature, dtype=float) - self.lock_c) < self.lock_band_c / 2
        return np.where(held, LOCK_RATIO, ratio)

    def trip_point(self, temperature, count):
        return count * self.ratio(temperature) + self.skew(temperature)

    def corrected_trip_point(self, temperature, half, held=True):
        """M* of a conversion whose t_d closes at the given half count: odd halves are falls."""
        ratio = self.ratio(temperature) if held else self.ratio_curve(temperature)
        half = np.asarray(half)
        return np.where(half % 2 == 1, (half + 1) // 2 * ratio + self.fall_skew(temperature),
                        half // 2 * ratio + self.skew(temperature))

    def trip_slope(self, temperature, count):
        # codes per C of the rings alone, lock band left out
        return count * self.ratio_curve.slope(temperature) + self.skew.slope(temperature)


def trip_code(trip_point):
    """The highest code whose flag is set: the highest integer below M*."""
    return int(np.ceil(trip_point)) - 1


def half_edge(half, period, rise_offset, fall_offset):
    """Time after its enable of the half-th edge of the sensing ring, whose k-th rise lies at
    rise_offset + k·period and k-th fall at fall_offset + k·period.

    The ring rests high, so its first edge is a fall: odd halves are falls and even halves rises.
    """
    half = np.asarray(half)
    return np.where(half % 2 == 1, fall_offset + (half + 1) // 2 * period, rise_offset + half // 2 * period)


@dataclass
class Rings:
    """Both rings at one supply and temperature: periods, and offsets from a common start (s).

    run_edge is the time from the clk edge that enters RUN to that start, which places the count.
    """

    sense_period: float
    rise_offset: float
    fall_offset: float
    ref_period: float
    ref_offset: float
    run_edge: float = 0.0

    def count(self, k):
        """C over the first k reference periods, as the control counts it."""
        span = (self.run_edge + np.asarray(self.ref_offset) + k * np.asarray(self.ref_period)) * 1e12
        counts = np.vectorize(ref_count, otypes=[np.int64])(span)
        return int(counts) if counts.ndim == 0 else counts

    def trip_point(self, half):
        """M* of a conversion whose t_d closes at the given half count."""
        return (half_edge(half, self.sense_period, self.rise_offset, self.fall_offset) - self.ref_offset) / self.ref_period
