import re
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "tripsense_ctrl.sv"


def rtl_parameter(name, path=RTL):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: parameter {name} found {len(found)} times")
    return int(found[0])


N_FAST = rtl_parameter("N_FAST")
N_FINE = 32 * N_FAST
CODES = 1 << 16

# trim and range
TRIM_C = (0.0, 100.0)
RANGE_C = (0.0, 100.0)

# Band of the ratio at 1/2 that the lock run of the extracted core measured at each corner (10 ohm a rail),
# from the phase pull of its steps. A corner that the lock run did not reach takes the widest band that
# it measured.
LOCK_RATIO = 0.5
LOCK_BANDS_C = {"tt": 0.009, "ff_cold": 0.024, "ss_hot": 0.008}


def lock_band_c(corner):
    return LOCK_BANDS_C.get(corner, max(LOCK_BANDS_C.values()))


# set temperatures of the error rows, about a tenth of a fine step
SET_STEP_C = 0.01


# The correction's exponent g of the typical die, typed in from the supply bench at tt (schematic, host's
# pinned gain at 0 C and 100 C). The whole-circuit decks program it, interpolated over temperature, where a
# host programs each die's own.
TYPICAL_GAIN = ((0.0, -0.4238), (100.0, -0.2770))


def typical_gain(temperature):
    (t0, g0), (t1, g1) = TYPICAL_GAIN
    return g0 + (g1 - g0) * (temperature - t0) / (t1 - t0)


# From the clk edge that enters RUN to the ring enables' crossing at half supply, in the whole-circuit
# deck at tt (control, bridge and kit buffer), which places the reference count's steps.
RUN_TO_ENABLE_NS = 1.34

# curvature of ln Tc over temperature of the typical die at 1.8 V, which the host adds to the line
# through its two trim counts; typed in from the extracted core's free-running runs at tt (per C2)
C0_CURVATURE = 3.23e-6

# Spread of the period ratio over the model bench's eight samples at tt, sigma over mean at 0 C. The
# first drawn core's samples gave 5.3 % and the present core's, whose devices take other draws, 2.8 %;
# the wider spread is kept for the lead of a die 3 sigma low in R.
R_SIGMA = 0.053
