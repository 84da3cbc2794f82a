import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.correction import (  # noqa: E402
    CLK_PS, COUNT_MAX, HALF_MAX, K_FAST, N_FAST, c0_code, correction_on, gain_code, half_count, mark_pair,
    periods, ref_count,
)

TABLE = Path(__file__).with_name("correction_table.txt")

# the logic bench's rings: rest high, first fall half a period and first rise one period after a
# 1 ps start delay, periods a multiple of 4 ps, so that no edge meets a clk edge
RING_DELAY_PS = 1
SENSE_PERIODS_PS = (8700, 30000)
REF_PERIOD_MIN_PS = 8700

# on-time rows keep t_d this far behind the K-th reference edge
LEAD_MIN_CLK = 48
BUDGET_CLK = 40
LATE_SPAN_CLK = 48

COLUMNS = ("fine", "flag_before", "setpoint", "hyst", "c0_set", "c0_release", "gain_set", "gain_release",
           "ref_period_ps", "sense_period_ps", "ref_count", "half", "flag", "late", "corrected")


def multiple_of_4(value):
    return 4 * math.ceil(value / 4)


def sense_edge_ps(half, period):
    # the half-th edge of the sensing ring after its start delay
    return (half // 2) * period + (half % 2) * (period // 2)


def ref_period_for(count, fine):
    k = periods(fine)[1]
    period = max(REF_PERIOD_MIN_PS, multiple_of_4(((count - 2) * CLK_PS - RING_DELAY_PS) / k))
    while ref_count(RING_DELAY_PS + k * period) < count:
        period += 4
    if ref_count(RING_DELAY_PS + k * period) != count:
        raise ValueError(f"no reference period gives C = {count}")
    return period


def flag_after(flag_before, setpoint, hyst, d_time, ref_period):
    release = setpoint - min(hyst, setpoint)
    if d_time in (setpoint * ref_period, release * ref_period):
        raise ValueError("a mark ties with t_d")
    high_seen = setpoint * ref_period < d_time
    low_seen = release * ref_period < d_time
    return int(high_seen or (flag_before and low_seen))


def row(name, fine, count, c0_set, c0_release, g_set, g_release, flag_before=0, code="set", hyst=0,
        ratio=None, lead_clk=None, late=False):
    """One conversion: counts and gains in real units, the sense period from Td/Tc or from the lead."""
    c0_pair = [c if isinstance(c, int) else c0_code(c) for c in (c0_set, c0_release)]
    g_pair = [g if isinstance(g, int) else gain_code(g) for g in (g_set, g_release)]
    ref_period = ref_period_for(count, fine)
    half = half_count(fine, count, flag_before, *c0_pair, *g_pair)
    gauge_ps = periods(fine)[1] * ref_period

    if lead_clk is not None:
        sense_period = multiple_of_4((gauge_ps + lead_clk * CLK_PS) / (half / 2))
    else:
        sense_period = multiple_of_4(ratio * ref_period)
    if not SENSE_PERIODS_PS[0] <= sense_period <= SENSE_PERIODS_PS[1]:
        raise ValueError(f"{name}: sense period {sense_period} ps outside the bench's range")
    d_time = sense_edge_ps(half, sense_period)
    lead = d_time - gauge_ps
    if not late and lead < (lead_clk if lead_clk is not None else LEAD_MIN_CLK) * CLK_PS:
        raise ValueError(f"{name}: lead of {lead} ps")

    trip = d_time / ref_period
    if code == "set":
        setpoint = math.floor(trip) - 2
    elif code == "clear":
        setpoint = math.ceil(trip) + 2 + hyst
    elif code == "hold":
        setpoint = math.ceil(trip) + 2
    else:
        setpoint = code
    # a late t_d comes after the K-th reference edge, within the pipeline
    if late:
        d_time = max(d_time, gauge_ps)
    flag = flag_after(flag_before, setpoint, hyst, d_time, ref_period)
    if late and flag != flag_after(flag_before, setpoint, hyst, d_time + LATE_SPAN_CLK * CLK_PS, ref_period):
        raise ValueError(f"{name}: the flag of a late row depends on how late t_d is")

    values = (int(fine), flag_before, setpoint, hyst, *c0_pair, *g_pair, ref_period, sense_period,
              count, half, flag, int(late), int(correction_on(*mark_pair(flag_before, *c0_pair, *g_pair))))
    return " ".join(str(v) for v in values) + f"  # {name}"


def rows():
    # fast mode, typical die: Tc near 40 ns gives C near 240, g -0.424 at 0 C and -0.278 at 100 C
    yield row("fast correction off, C0 of 0", 0, 240, 0, 0, -0.424, -0.424, ratio=0.42)
    yield row("fast C equal to C0", 0, 240, 240.0, 251.25, -0.424, -0.3, code="clear", ratio=0.42)
    yield row("fast 1.62 V at 0 C, C/C0 of 1.358", 0, 326, 326 / 1.358, 250.0, -0.424, -0.3, ratio=0.42)
    yield row("fast 1.98 V at 100 C, C/C0 of 0.80", 0, 192, 240.0, 230.5, -0.278, -0.25, code="clear", ratio=0.45)

    # both pairs differ, so the flag picks one
    yield row("fast set pair, flag clear", 0, 300, 250.5, 281.75, -0.45, -0.5, flag_before=0, code="hold",
              hyst=9, ratio=0.42)
    yield row("fast release pair, flag set", 0, 300, 250.5, 281.75, -0.45, -0.5, flag_before=1, code="hold",
              hyst=9, ratio=0.42)
    yield row("fast release pair, window cleared", 0, 300, 250.5, 281.75, -0.45, -0.5, flag_before=1,
              code="clear", hyst=12, ratio=0.42)

    # g at both ends of its range
    yield row("fast g of -0.5", 0, 280, 230.0, 230.0, -0.5, -0.5, ratio=0.40)
    yield row("fast g of -0.2", 0, 205, 240.0, 240.0, -0.2, -0.2, code="clear", ratio=0.44)

    # rounding at a half count with g = -0.5: 409.5, 396.5 and 422.5 exactly, so that the divide
    # also ends exactly on each radix-4 digit, then just below and just above a half
    yield row("fast exact half rounds up", 0, 250, 4128, 4128, -8192, -8192, ratio=0.42)
    yield row("fast exact half, N' of 397", 0, 238, 4192, 4192, -8192, -8192, code="clear",
              ratio=0.42)
    yield row("fast exact half, N' of 423", 0, 262, 4064, 4064, -8192, -8192, ratio=0.42)
    yield row("fast just below a half", 0, 242, 4241, 4241, -8192, -8192, code="clear", ratio=0.42)
    yield row("fast just above a half", 0, 212, 3910, 3910, -8192, -8192, ratio=0.45)

    # guard: g outside (-1, 1) turns the correction off, g just inside keeps it
    yield row("fast g of -1 is off", 0, 300, 250.0, 250.0, -16384, -16384, ratio=0.42)
    yield row("fast g of 1 is off", 0, 300, 250.0, 250.0, 16384, 16384, code="clear", ratio=0.42)
    yield row("fast g of -2 is off", 0, 300, 250.0, 250.0, -32768, -32768, ratio=0.42)
    yield row("fast largest g is off", 0, 300, 250.0, 250.0, 32767, 32767, code="clear", ratio=0.42)
    yield row("fast g just above -1", 0, 300, 250.0, 250.0, -16383, -16383, ratio=0.42)
    yield row("fast g just below 1", 0, 300, 250.0, 250.0, 16383, 16383, code="clear", ratio=0.50)

    # smallest and largest counts
    yield row("fast smallest C", 0, 180, 190.3125, 200.0, -0.48, -0.45, ratio=0.45)
    yield row("fast largest C", 0, 600, 560.0, 580.0, -0.3, -0.3, code="clear", ratio=0.28)
    yield row("fast widest N'", 0, 600, 180.0, 180.0, -0.5, -0.5, ratio=0.20)

    # codes and windows
    yield row("fast code below K", 0, 240, 236.0, 236.0, -0.42, -0.42, code=10, ratio=0.42)
    yield row("fast code 0", 0, 240, 236.0, 236.0, -0.42, -0.42, code=0, hyst=31, ratio=0.42)
    yield row("fast code 65535", 0, 240, 236.0, 236.0, -0.42, -0.42, flag_before=1, code=65535, hyst=31,
              ratio=0.42)
    yield row("fast window above the code", 0, 240, 236.0, 236.0, -0.42, -0.42, flag_before=1, code=20,
              hyst=31, ratio=0.42)

    # lead: a die 3 sigma low in R (18 reference periods), then the pipeline's budget
    yield row("fast lead of 18 reference periods", 0, 240, 230.0, 230.0, -0.42, -0.42,
              lead_clk=18 * 240 / 48, code="clear")
    yield row("fast lead of the budget and 2.1 clk", 0, 420, 421.5, 421.5, -0.3, -0.3,
              lead_clk=BUDGET_CLK + 2.1)
    yield row("fast lead of the budget and 1.1 clk", 0, 212, 210.0, 210.0, -0.3, -0.3,
              lead_clk=BUDGET_CLK + 1.1, code="clear")

    # N' later than t_d would be: t_d waits for it and rises on the next edge
    yield row("fast N' after its half count", 0, 420, 421.5, 421.5, -0.3, -0.3, lead_clk=4, late=True, code=1)
    yield row("fast N' clamped to one half count", 0, 600, 1, 1, 16383, 16383, ratio=0.30, late=True, code=1)

    # N' at the top of its register
    yield row("fast N' saturated", 0, 600, 1, 1, -16383, -16383, ratio=0.09)

    # fine mode
    yield row("fine correction off, C0 of 0", 1, 9000, 0, 0, -0.424, -0.424, ratio=0.40)
    yield row("fine C equal to C0", 1, 9000, 9000.0, 9100.0, -0.424, -0.3, code="clear", ratio=0.40)
    yield row("fine 1.62 V at 0 C, C/C0 of 1.358", 1, 9506, 7000.0, 7000.0, -0.424, -0.424, ratio=0.30)
    yield row("fine release pair, hold", 1, 8200, 8300.5, 8400.25, -0.3, -0.278, flag_before=1,
              code="hold", hyst=20, ratio=0.42)
    yield row("fine smallest C", 1, 6000, 6100.0, 6100.0, -0.2, -0.2, code="clear", ratio=0.50)
    yield row("fine largest C, widest N'", 1, 19000, 6000.0, 6000.0, -0.5, -0.5, ratio=0.16)
    yield row("fine N' saturated", 1, 19000, 8, 8, -12000, -12000, ratio=0.10)
    yield row("fine lead of the budget and 2.1 clk", 1, 13958, 13900.0, 13900.0, -0.3, -0.3,
              lead_clk=BUDGET_CLK + 2.1)


def table_text():
    lines = [
        "# generated by tests/cases/correction_table.py from model/correction.py; do not edit",
        f"# parameters n_fast={N_FAST} k_fast={K_FAST} count_max={COUNT_MAX} half_max={HALF_MAX}",
        "# " + " ".join(COLUMNS),
    ]
    lines.extend(rows())
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    TABLE.write_text(table_text())
    print(f"wrote {TABLE}")
