import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.correction import CLK_PS, COUNT_OFFSET, GAIN_SCALE, C0_SCALE, K_FAST, N_FAST  # noqa: E402
from model.design import TYPICAL_GAIN  # noqa: E402


def main(output):
    (t0, g0), (t1, g1) = TYPICAL_GAIN
    lines = [
        "* made by benches/control_parameters.py from rtl/tripsense_ctrl.sv, model/correction.py and model/design.py",
        f".param n_fast={N_FAST} k_fast={K_FAST} clk_period={CLK_PS}p count_offset={COUNT_OFFSET}",
        f".param c0_scale={C0_SCALE} gain_scale={GAIN_SCALE}",
        f".param gain_cold={g0} gain_hot={g1} gain_cold_c={t0} gain_hot_c={t1}",
    ]
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: control_parameters.py OUTPUT")
    main(sys.argv[1])
