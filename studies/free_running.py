import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from core_runs import (CLOCKS, ENABLE_NS, FREE_STEP_PS, LOADS, environment, free_drive, print_figures,  # noqa: E402
                       run_session, simulate_free)
from model.die import ring_line  # noqa: E402

# The model's free-running ratio against each ring run alone for a long window, and against both rings
# started together as in RUN, at one temperature.
TEMPERATURE = 20
ALONE_NS = 2500

DECK = """{title}
.include {header}
.include {netlist}
{drive}
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
option temp={temperature}
tran {step}p {stop}n
wrdata {tag}.txt {saves}
quit
.endc
.end
"""

# which rings each run enables
RUNS = {"alone_sense": (True, False), "alone_ref": (False, True), "together": (True, True)}


def deck(env, tag, sense_on, ref_on):
    # a ring held at rest is enabled only after the run's end
    supply = float(env["SIGNOFF_VDD"])
    late = ALONE_NS + 10.0
    ref_start = ENABLE_NS if ref_on else late
    drive = free_drive(supply, ref_start, late + 10.0, ENABLE_NS if sense_on else late)
    return DECK.format(title=f"free-running check, {tag.replace('_', ' ')}", header=env["SIGNOFF_HEADER"],
                       netlist=env["SIGNOFF_NETLIST"], temperature=TEMPERATURE, tag=tag, drive=drive,
                       loads=LOADS.format(core="tripsense_core", vss=0), saves=" ".join(CLOCKS), step=FREE_STEP_PS,
                       stop=ALONE_NS)


def periods(env, tag, rings):
    # each enabled ring's period from its edges after the enables
    supply = float(env["SIGNOFF_VDD"])
    time, columns = measure.read_wrdata(Path(env["SIGNOFF_DIR"]) / f"{tag}.txt", CLOCKS)
    found = []
    for name, enabled in zip(CLOCKS, rings):
        edges = measure.edges_after(time, columns[name], supply / 2, ENABLE_NS * 1e-9)
        if enabled:
            found.append(ring_line(edges, ENABLE_NS * 1e-9)[0])
        elif edges.size:
            raise measure.MeasureError(f"{tag}: {name} runs while its ring is held")
    return found


def main():
    env = environment()
    supply = float(env["SIGNOFF_VDD"])
    free = simulate_free("free-running check, the model's runs", [("free", supply, TEMPERATURE)], env)
    sense, reference, sense_enable, ref_enable = free["free"]
    ratio_free = ring_line(sense, sense_enable)[0] / ring_line(reference, ref_enable)[0]
    for tag, rings in RUNS.items():
        run_session(deck(env, tag, *rings), tag, env["SIGNOFF_DIR"], [tag])
    sense_alone = periods(env, "alone_sense", RUNS["alone_sense"])[0]
    ref_alone = periods(env, "alone_ref", RUNS["alone_ref"])[0]
    sense_together, ref_together = periods(env, "together", RUNS["together"])
    ratio_alone = sense_alone / ref_alone
    ratio_together = sense_together / ref_together
    print_figures({
        "ratio_free": ratio_free,
        "ratio_alone": ratio_alone,
        "ratio_together": ratio_together,
        "free_against_alone_ppm": 1e6 * (ratio_free / ratio_alone - 1),
        "together_against_alone_ppm": 1e6 * (ratio_together / ratio_alone - 1),
    })


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as error:
        raise SystemExit(f"free-running check failed: {error}")
