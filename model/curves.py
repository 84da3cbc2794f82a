import numpy as np


class Spline:
    """Cubic through every point, with not-a-knot ends, and straight on from each end outside."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.size != y.size or x.size < 4:
            raise ValueError("a spline needs four or more points of equal count")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError("non-finite point")
        if np.any(np.diff(x) <= 0):
            raise ValueError("points must rise in x")
        self.x, self.y = x, y
        self.curvature = self._curvatures(x, y)

    @staticmethod
    def _curvatures(x, y):
        # second derivatives at the points
        n = x.size
        h = np.diff(x)
        slope = np.diff(y) / h
        system = np.zeros((n, n))
        right = np.zeros(n)
        for i in range(1, n - 1):
            system[i, i - 1:i + 2] = [h[i - 1], 2 * (h[i - 1] + h[i]), h[i]]
            right[i] = 6 * (slope[i] - slope[i - 1])
        # not-a-knot: the third derivative is continuous at the second and the last but one point
        system[0, :3] = [h[1], -(h[0] + h[1]), h[0]]
        system[-1, -3:] = [h[-1], -(h[-2] + h[-1]), h[-2]]
        return np.linalg.solve(system, right)

    def _piece(self, at):
        at = np.asarray(at, dtype=float)
        index = np.clip(np.searchsorted(self.x, at) - 1, 0, self.x.size - 2)
        left, right = self.x[index], self.x[index + 1]
        return at, index, left, right, right - left

    def _inside(self, at):
        at, i, left, right, h = self._piece(at)
        m0, m1 = self.curvature[i], self.curvature[i + 1]
        value = (m0 * (right - at) ** 3 / (6 * h) + m1 * (at - left) ** 3 / (6 * h)
                 + (self.y[i] / h - m0 * h / 6) * (right - at) + (self.y[i + 1] / h - m1 * h / 6) * (at - left))
        slope = (-m0 * (right - at) ** 2 / (2 * h) + m1 * (at - left) ** 2 / (2 * h)
                 - (self.y[i] / h - m0 * h / 6) + (self.y[i + 1] / h - m1 * h / 6))
        return value, slope

    def __call__(self, at):
        at = np.asarray(at, dtype=float)
        ends = np.clip(at, self.x[0], self.x[-1])
        value, slope = self._inside(ends)
        return value + slope * (at - ends)

    def slope(self, at):
        return self._inside(np.clip(np.asarray(at, dtype=float), self.x[0], self.x[-1]))[1]


def first_rises(x, y, levels):
    """Where y first rises through each level, between grid points by a straight line; NaN where y
    starts at or above the level or never reaches it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    # the first point at or above a level is where the running highest value first reaches it
    index = np.searchsorted(np.maximum.accumulate(y), levels, side="left")
    inside = (index > 0) & (index < x.size)
    after = np.clip(index, 1, x.size - 1)
    before = after - 1
    found = x[before] + (levels - y[before]) * (x[after] - x[before]) / (y[after] - y[before])
    return np.where(inside, found, np.nan)


def first_rise(x, y, level):
    """Where y first rises through level, between grid points by a straight line; None if never."""
    y = np.asarray(y, dtype=float)
    if y[0] == level:
        return float(np.asarray(x, dtype=float)[0])
    found = first_rises(x, y, level)[0]
    return None if np.isnan(found) else float(found)
