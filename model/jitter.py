import numpy as np

# seven stages, a rising and a falling edge each
EDGES_PER_PERIOD = 14


def edge_error(noise_rms, slopes):
    """rms time error of one edge: the node's noise over its slope, the edges' squares averaged."""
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
