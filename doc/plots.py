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
# met1 to met5 drawn
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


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


def layout_plot(gds, output, width=1600, shown=None):
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), 0)
    view.max_hier()
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view.load_layer_props(str(properties))
    if shown is not None:
        # only the given (layer, datatype) pairs
        layers = view.begin_layers()
        while not layers.at_end():
            node = layers.current().dup()
            node.visible = (node.source_layer, node.source_datatype) in shown
            view.set_layer_properties(layers, node)
            layers.next()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 1))
    view.save_image(str(output), width, int(width * (box.height() + 2) / (box.width() + 2)))


def supply_plot(run, output):
    fig, axis = plt.subplots(figsize=(6, 4))
    keys = [str(supply).replace(".", "v") for supply in SUPPLIES]
    for index, temperature in enumerate((0, 100)):
        log = run / "spec" / "supply" / f"tt_temp_{temperature}" / "command.log"
        found = columns(log, {"corrected": "trip_offset_{}_c", "uncorrected": "trip_offset_uncorrected_{}_c"}, keys)
        colour = f"C{index}"
        axis.plot(SUPPLIES, found["corrected"], marker="o", color=colour, label=f"{temperature} C, corrected")
        axis.plot(SUPPLIES, found["uncorrected"], marker="s", linestyle="--", color=colour,
                  label=f"{temperature} C, uncorrected")
    axis.axhspan(-1.5, 1.5, color="0.85", label="a 3 C span, centred")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("trip offset against 1.8 V (C)")
    axis.set_title("trip shift with supply, schematic, tt")
    axis.grid(True)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output, dpi=90, metadata=STAMP)
    plt.close(fig)


def trim_plot(run, output):
    # each mismatch sample's worst fine trip error before and after trim, and with the correction on
    logs = sorted((run / "spec" / "model").glob("*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise measure.MeasureError(f"no model samples under {run}")
    names = ["fine_err_untrimmed_c", "fine_err_c", "fine_err_corrected_c"]
    values = np.array([[measure.read_printed(log, names)[name] for name in names] for log in logs])
    samples = np.arange(1, len(logs) + 1)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    upper.bar(samples, values[:, 0], color="C0")
    upper.set_ylabel("before trim (C)")
    upper.grid(True, axis="y")
    lower.bar(samples - 0.2, values[:, 1], width=0.4, color="C1", label="after trim")
    lower.bar(samples + 0.2, values[:, 2], width=0.4, color="C2", label="after trim, correction on")
    lower.axhspan(-1.5, 1.5, color="0.9", zorder=0, label="±1.5 C")
    lower.set_ylim(-1.6, 1.6)
    lower.set_xlabel("mismatch sample, tt, 1.8 V")
    lower.set_ylabel("after trim (C)")
    lower.legend(fontsize=7)
    lower.grid(True, axis="y")
    fig.suptitle("fine trip error, worst over 0 to 100 C (model)")
    fig.tight_layout()
    fig.savefig(output, dpi=90, metadata=STAMP)
    plt.close(fig)


def latency_plot(run, output):
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    latency = [measure.read_printed(run / "spec" / "trip" / corner / "run.log", ["latency_us"])["latency_us"]
               for corner in corners]
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.bar(corners, latency, color="C0")
    axis.axhline(8, color="C3", label="8 us")
    axis.axhline(4, color="C1", linestyle="--", label="4 us, stretch")
    axis.set_ylabel("start to valid flag (us)")
    axis.set_title("fast-mode latency with the supply correction, extracted core")
    axis.legend(fontsize=7)
    axis.grid(True, axis="y")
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
    trim_plot(run, output / "trim.png")
    latency_plot(run, output / "latency.png")
    layout_plot(HERE.parent / "build" / "layout" / "tripsense_core.gds", output / "layout.png")
    routed = HERE.parent / "build" / "flow" / "orfs" / "results" / "sky130hd" / "tripsense_ctrl" / "base" / "6_final.gds"
    if not routed.is_file():
        raise measure.MeasureError(f"{routed}: no routed control logic")
    # routing metals only, as the cells' own layers hide the routing at this scale
    layout_plot(routed, output / "logic_layout.png", width=640, shown=ROUTING)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"plot input unreadable: {error}")
