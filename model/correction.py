import numpy as np

from model.design import N_FAST, N_FINE, rtl_parameter

K_FAST = rtl_parameter("K_FAST")
K_FINE = 32 * K_FAST
CLK_PS = 8000

# port formats
C0_SCALE = 16
GAIN_SCALE = 1 << 14
C0_CODES = 1 << 20
GAIN_LOW = -(1 << 15)
GAIN_HIGH = (1 << 15) - 1

# The count starts on the clk edge that enters RUN and stops when the K-th reference edge has
# passed the two-flop synchroniser, which adds two clk cycles to the whole cycles before that edge.
COUNT_OFFSET = 2
COUNT_MAX = (1 << 16) - 1

# From the K-th reference edge to N' in the sense domain: two clk cycles of synchroniser and the burst's
# budget of 40 to the request (31 in the control, logic bench), then at most two sensing periods of the
# sense-side synchroniser.
PIPELINE_CLK = 2 + 40
PIPELINE_SENSE_PERIODS = 2

# N' in half counts saturates at the width of the sense-side compare
HALF_MAX = (1 << ((2 * N_FINE).bit_length() + 1)) - 1


def periods(fine):
    """N and K of a mode."""
    return (N_FINE, K_FINE) if fine else (N_FAST, K_FAST)


def ref_count(span_ps, clk_ps=CLK_PS):
    """C for a K-th reference rising edge span_ps after the clk edge that enters RUN."""
    if span_ps % clk_ps == 0:
        raise ValueError("a reference edge on a clk edge has no defined count")
    return min(span_ps // clk_ps + COUNT_OFFSET, COUNT_MAX)


def mean_ref_count(ref_period_s, fine, clk_s=CLK_PS * 1e-12):
    """C averaged over the phase of the reference ring against clk."""
    return periods(fine)[1] * ref_period_s / clk_s + COUNT_OFFSET - 0.5


def c0_code(c0):
    """A count in the c0_set and c0_release format."""
    code = round(c0 * C0_SCALE)
    if not 0 <= code < C0_CODES:
        raise ValueError(f"C0 = {c0} does not fit the port")
    return code


def gain_code(g):
    """An exponent in the gain_set and gain_release format."""
    code = round(g * GAIN_SCALE)
    if not GAIN_LOW <= code <= GAIN_HIGH:
        raise ValueError(f"g = {g} does not fit the port")
    return code


def mark_pair(flag, c0_set, c0_release, g_set, g_release):
    """The pair of the mark that decides: t_a_hi while the flag is clear, t_a_lo while it is set."""
    return (c0_release, g_release) if flag else (c0_set, g_set)


def correction_on(c0_q4, g_q14):
    """C0 = 0 or g outside (-1, 1) leaves N' = N."""
    return c0_q4 != 0 and -GAIN_SCALE < g_q14 < GAIN_SCALE


def n_prime_half(count_n, c, c0_q4, g_q14):
    """N' in half counts, 2·N·((1 - g)·C + (1 + g)·C0) / ((1 + g)·C + (1 - g)·C0) rounded half up."""
    if not 0 <= c0_q4 < C0_CODES or not GAIN_LOW <= g_q14 <= GAIN_HIGH or not 0 <= c <= COUNT_MAX:
        raise ValueError("an input outside its port")
    if not correction_on(c0_q4, g_q14):
        return 2 * count_n

    # (1 - g) and (1 + g) with 14 fraction bits, C and C0 with 4
    a = GAIN_SCALE - g_q14
    b = GAIN_SCALE + g_q14
    numerator = C0_SCALE * c * a + c0_q4 * b
    denominator = C0_SCALE * c * b + c0_q4 * a

    half = (4 * count_n * numerator + denominator) // (2 * denominator)
    return min(max(half, 1), HALF_MAX)


def n_prime_halves(count_n, counts, c0_q4, g_q14):
    """n_prime_half for each count of an array, worked once for each distinct count."""
    counts = np.asarray(counts)
    table = {int(c): n_prime_half(count_n, int(c), c0_q4, g_q14) for c in np.unique(counts)}
    return np.array([table[int(c)] for c in counts.ravel()]).reshape(counts.shape)


def half_count(fine, c, flag, c0_set, c0_release, g_set, g_release):
    """N' of a conversion from its mode, its count and the flag before it."""
    c0_q4, g_q14 = mark_pair(flag, c0_set, c0_release, g_set, g_release)
    return n_prime_half(periods(fine)[0], c, c0_q4, g_q14)
