import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import measure  # noqa: E402
from supply import SUPPLIES  # noqa: E402
from sweep import TEMPERATURES  # noqa: E402

# ss_cold sweeps exactly as ss_hot does, because the sweep sets its own temperatures
CORNERS = ["tt", "ss_hot", "ff_cold"]
STAMP = {"Software": "doc/plots.py"}


def columns(log, patterns, keys):
    # one array per pattern, over the keys, from a bench's printed figures
    names = [pattern.format(key) for pattern in patterns.values() for key in keys]
    found = measure.read_printed(log, names)
    return {column: np.array([found[pattern.format(key)] for key in keys]) for column, pattern in patterns.items()}


def sweeps(run):
    found = {}
    for corner in CORNERS:
        log = run / "spec" / "sweep" / corner / "command.log"
        found[corner] = columns(log, {"ratio": "ratio_{}c", "sense": "sense_ns_{}c", "ref": "ref_ns_{}c",
                                      "ratio_extracted": "ratio_extracted_{}c",
                                      "sense_extracted": "sense_ns_extracted_{}c",
                                      "ref_extracted": "ref_ns_extracted_{}c"}, TEMPERATURES)
    return found


def ratio_plot(swept, output):
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6.4), sharex=True)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        upper.plot(TEMPERATURES, swept[corner]["ratio"], marker="o", color=colour, label=f"{corner} schematic")
        upper.plot(TEMPERATURES, swept[corner]["ratio_extracted"], marker="s", linestyle="--", color=colour,
                   label=f"{corner} extracted")
    for key, name in (("ratio", "R, schematic"), ("ratio_extracted", "R, extracted"), ("sense", "sensing period, schematic")):
        values = swept["tt"][key]
        slope, offset = np.polyfit(TEMPERATURES, values, 1)
        residue = (values - (slope * np.array(TEMPERATURES) + offset)) / slope
        lower.plot(TEMPERATURES, residue, marker="o", label=name)
    upper.set_ylabel("R = Td / Tc")
    upper.legend(fontsize=7, ncol=2)
    upper.grid(True)
    lower.set_xlabel("temperature (C)")
    lower.set_ylabel("residue after linear fit (C), tt")
    lower.legend(fontsize=7)
    lower.grid(True)
    fig.suptitle("period ratio over temperature")
    fig.tight_layout()
    fig.savefig(output, dpi=90, metadata=STAMP)
    plt.close(fig)


def frequency_plot(swept, output):
    fig, axis = plt.subplots(figsize=(6, 4))
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        sense = 1e3 / swept[corner]["sense_extracted"]
        reference = 1e3 / swept[corner]["ref_extracted"]
        axis.plot(TEMPERATURES, sense, marker="o", color=colour, label=f"sense_osc {corner}")
        axis.plot(TEMPERATURES, reference, marker="s", linestyle="--", color=colour, label=f"ref_osc {corner}")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("ring frequencies, extracted core")
    axis.grid(True)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(output, dpi=90, metadata=STAMP)
    plt.close(fig)


def layout_plot(gds, output):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), 0)
    view.max_hier()
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    box = view.active_cellview().cell.dbbox()
    width = 1600
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 1))
    view.save_image(str(output), width, int(width * (box.height() + 2) / (box.width() + 2)))


def supply_plot(run, output):
    fig, axis = plt.subplots(figsize=(6, 4))
    for temperature in (0, 100):
        log = run / "spec" / "supply" / f"tt_temp_{temperature}" / "command.log"
        keys = [str(supply).replace(".", "v") for supply in SUPPLIES]
        offset = columns(log, {"offset": "trip_offset_{}_c"}, keys)["offset"]
        axis.plot(SUPPLIES, offset, marker="o", label=f"{temperature} C")
    axis.axhspan(-1.5, 1.5, color="0.85", label="a 3 C span, centred")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("trip offset against 1.8 V (C)")
    axis.set_title("trip shift with supply, schematic, tt")
    axis.grid(True)
    axis.legend()
    fig.tight_layout()
    fig.savefig(output, dpi=90, metadata=STAMP)
    plt.close(fig)


def main():
    # usage: python3 doc/plots.py [SIGNOFF_RUN_FOLDER]
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "build" / "signoff" / "tripsense"
    output = HERE / "plots"
    output.mkdir(exist_ok=True)
    swept = sweeps(run)
    ratio_plot(swept, output / "ratio.png")
    frequency_plot(swept, output / "frequency.png")
    supply_plot(run, output / "supply.png")
    layout_plot(HERE.parent / "build" / "layout" / "tripsense_core.gds", output / "layout.png")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"plot input unreadable: {error}")
