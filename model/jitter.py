import numpy as np

# seven stages, a rising and a falling edge each
EDGES_PER_PERIOD = 14


def band_noise(frequency, density, top, bottom):
    """rms of a noise density (V per root Hz) from bottom to top, by the trapezoid rule on its square."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.size != power.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("a noise band needs a rising frequency axis and one density each")
    if not np.all(np.isfinite(power)) or not frequency[0] <= bottom < top <= frequency[-1]:
        raise ValueError(f"the band {bottom:.3g} to {top:.3g} Hz lies outside the spectrum or it is not finite")
    inside = (frequency > bottom) & (frequency < top)
    points = np.concatenate([[bottom], frequency[inside], [top]])
    values = np.interp(points, frequency, power)
    return float(np.sqrt(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)))


def edge_error(noise_rms, slopes):
    """rms time error of one edge: the input noise over the input slope, the edges' squares averaged."""
    slopes = np.abs(np.asarray(slopes, dtype=float))
    if slopes.size == 0 or np.any(slopes == 0) or not noise_rms >= 0:
        raise ValueError("an edge error needs a noise and nonzero slopes")
    return float(noise_rms * np.sqrt(np.mean(1.0 / slopes ** 2)))


def count_error(edge, periods):
    """rms error of the edge that closes a count: independent edges add in power."""
    return edge * np.sqrt(EDGES_PER_PERIOD * periods)


def trip_jitter_codes(sense_edge, ref_edge, count, code, ref_period):
    """rms error of t_d against t_a, in reference periods, that is in codes."""
    return np.hypot(count_error(sense_edge, count), count_error(ref_edge, code)) / ref_period
