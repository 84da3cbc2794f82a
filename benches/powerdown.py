import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from core_runs import LOADS, environment, print_figures, schematic_view  # noqa: E402

IDLE_FROM_NS = 6100
STOP_NS = 6500

# circuit and timing of the core bench, with its idle run alone
DECK = """tripsense core on its schematic view: settled idle current after power-down
.include {header}
.include {netlist}
.include {view}

* supplies: core alone on vdd, drivers and loads on vdig
vdd vdd 0 {supply}
vdig vdig 0 {supply}

* conversion timing of the control at 125 MHz
* bias_en at 48 ns, both rings 12 clk cycles later, ref_en off at 1000 ns, bias_en 2 cycles after it
vbias_source bias_source 0 pwl(0 0 48n 0 48.2n {supply} 1016n {supply} 1016.2n 0)
vsense_source sense_source 0 pwl(0 0 144n 0 144.2n {supply} 992n {supply} 992.2n 0)
vref_source ref_source 0 pwl(0 0 144n 0 144.2n {supply} 1000n {supply} 1000.2n 0)
rbias_source bias_source bias_drive 200
rsense_source sense_source sense_drive 200
rref_source ref_source ref_drive 200
xbias_driver bias_drive 0 0 vdig vdig bias_en sky130_fd_sc_hd__buf_2
xsense_driver sense_drive 0 0 vdig vdig sense_en sky130_fd_sc_hd__buf_2
xref_driver ref_drive 0 0 vdig vdig ref_en sky130_fd_sc_hd__buf_2

{loads}
.control
set num_threads=1
save i(vdd)

* settled idle, over 5 us after power-down, at the core bench's steps
tran 1n {stop}n 0 1n
meas tran idle_settled avg i(vdd) from={idle_from}n to={stop}n
let idle_na = -1e9*idle_settled
let stop_ns = 1e9*vecmax(time)
print idle_na stop_ns > idle.txt
quit
.endc
.end
"""


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / "powerdown.sp"
    deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], view=schematic_view(folder),
                                supply=float(env["SIGNOFF_VDD"]), idle_from=IDLE_FROM_NS, stop=STOP_NS,
                                loads=LOADS.format(core="tripsense_core_schematic", vss=0)))
    (folder / "idle.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "powerdown.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed ({result.returncode}), see powerdown.log")
    # A failed measure in a control block leaves the exit status at 0.
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SystemExit(f"ngspice: {errors[0]}, see powerdown.log")
    # An average over a window past the transient's end reads 0 with no error.
    values = measure.read_printed(folder / "idle.txt", ["idle_na", "stop_ns"])
    if values["stop_ns"] < STOP_NS - 1:
        raise SystemExit(f"transient ended at {values['stop_ns']:.6g} ns, see powerdown.log")
    print_figures({"idle_na": values["idle_na"]})


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"measure failed: {error}")
