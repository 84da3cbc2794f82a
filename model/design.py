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

# The lock run of the extracted core holds the rings at a period ratio of 1/2 over 0.5 C at tt and
# ff_cold (10 ohm a rail, 0.25 C steps), so the model holds R at 1/2 over that band.
LOCK_RATIO = 0.5
LOCK_BAND_C = 0.5
