# tripsense

tripsense is an over-temperature thermostat IP for a SKY130 microcontroller. It compares the die temperature with a programmed code in the time domain and raises a flag in about 4.5 us at typical in its fast mode (extracted layout), for clock throttling, with no DAC, amplifier or bipolar device. A sensing ring whose period grows with temperature and a curvature-compensated reference ring start together. The control counts N sensing periods to make t_d and M reference periods to make t_a, and a TSPC time comparator clocked by t_d decides whether the die is above the set point. The reference ring is starved by a diode-stack bias whose curvature matches that of the sensing ring, so the period ratio, and with it the trip code, is linear in temperature. The control also counts the reference period against its own clock in every conversion and scales its sense count by it, so that the trip stays on the die's own line at 1.8 V over a supply of 1.62 to 1.98 V (the host programs each die's count and gain at 1.8 V, as the datasheet's Supply correction section describes). It forms that scaling once, in a burst of 33 clk cycles after the count, and keeps each register group behind the kit's integrated clock gate, so the routed control takes 1.83 nJ per fast conversion. The method follows "A Time-Domain CMOS Oscillator-Based Thermostat with Digital Set-Point Programming" (Sensors, 2013), sections 2.1 to 2.3.

```
       bias_en             sense_en          ref_en
          |                    |                |
   +------v------+      +------v------+         |
   |   tc_bias   |      |  sense_osc  |-------------------------> sense_clk
   +--+-------+--+      +-------------+         |
  vbp |       | vbn                             |
   +--v-------v---------------------------------v--+
   |                   ref_osc                     |------------> ref_clk
   +-----------------------------------------------+
                      tripsense_core

   start mode setpoint hyst    +-------------------------+
   ----------------------------> tripsense_ctrl          <------ sense_clk ref_clk
   <---------------------------- SystemVerilog           <------ q_lo q_hi
   flag busy done              |                         ------> bias_en sense_en ref_en
                               +---+--------+--------+---+
                                   | t_d    | t_a_lo | t_a_hi
                               +---v--------v--------v---+
                               |     time_comparator     |-----> q_lo q_hi
                               |  two TSPC flip-flops    |
                               +-------------------------+
```

## Results

Every figure below comes from `signoff run signoff/tripsense.toml` (signoff 1.6c) in the CI run on a clean clone of revision f9ab33f on 2026-12-25, 20:38 to 21:40 UTC, unless another run is named. The revisions after it change only the documents and one row's written reason, so "this revision" in the documents names them all. The level column says which view made it. "extracted" is the drawn tripsense_core, extracted with capacitance only by `signoff`, and "schematic" is its schematic view with junction areas and the wire loads taken from that extraction. The comparator stays schematic. "model" is the Python model, with its parameters from the model bench's own runs of the extracted core. The corners are tt (1.8 V, 25 C), ss_hot (1.62 V, 100 C), ss_cold (1.62 V, 0 C) and ff_cold (1.98 V, 0 C).

| row | limit | result | where | bench | level |
|---|---|---|---|---|---|
| trip_typical, wrong flags | 0 | 0 of 3 judged conversions | tt | trip | extracted |
| trip_corners, wrong flags | 0 | 0 at every corner | all four | trip | extracted |
| flag_latency | 8 us | 4.43 us, worst 7.67 us with the correction on | tt, ss_hot | trip | extracted |
| flag_latency_stretch | 4 us | met at ff_cold only (2.82 us), 4.43 us at tt | | trip | extracted |
| conversion_energy | 2 nJ | 0.93 nJ | tt | trip | extracted |
| setpoint_step | 1 to 3 C | 2.30 to 2.73 C | all four | sweep | extracted |
| setpoint_step_high_supply | 1 to 3 C | 2.82 C at tt, 2.86 C at ss, correction off | tt, ss_hot, both at 1.98 V | sweep | extracted |
| ratio_nonlinearity | 0.5 C | 0.05 C, worst 0.25 C, taken at 0, 20, 40, 60, 80 and 100 C | tt, ff_cold | sweep | schematic |
| ratio_nonlinearity, reported | | 0.08 C, worst 0.28 C, taken at 0, 20, 40, 60, 80 and 100 C | tt, ff_cold | sweep | extracted |
| mismatch_nonlinearity | 0.5 C | 0.12 C, worst of 8 samples | tt | model | extracted |
| mismatch_step | 1 to 3 C | 2.57 to 2.62 C over 8 samples | tt | model | extracted |
| supply_trip_shift | 3 C | 1.33 C at 0 C, worst 1.68 C at 100 C, corrected | tt | supply | schematic |
| supply_trip_shift_uncorrected, reported | | 53.2 C at 0 C, 35.1 C at 100 C | tt | supply | schematic |
| sense_fmax | 125 MHz | 72.7 MHz | ff_cold, 0 C | core | extracted |
| ref_fmax | 125 MHz | 38.2 MHz | ff_cold, 100 C | core | extracted |
| sense_startup | 10 % | -0.004 % | ss_hot | core | extracted |
| ref_startup | 10 % | -0.08 % | ff_cold | core | extracted |
| idle_current | 100 nA | 78.6 nA, settled | ff_cold, 100 C | core | extracted |
| idle_current_fast_hot_low_supply | 100 nA | 71.4 nA, settled | ff, 1.62 V, 100 C | core | extracted |
| idle_current_schematic | 100 nA | 14.8 nA, settled | tt, 100 C | powerdown | schematic |
| ratio_below_lock | 0.9 | 0.66 | ff_cold, 100 C | sweep | extracted |
| comparator_aperture | 100 ps | 29.5 ps | ss_cold | comparator | schematic |
| mismatch_aperture | 100 ps | 19.6 ps, worst of 8 samples | tt | comparator | schematic |
| reset_survival, stray edges | 0 | 0 at every corner | all four | trip | extracted |
| arm_ring_edges | 0 | 0 at every corner | all four | trip | extracted |
| core_area, reported | | 12358 um2 | | layout | drawn |
| logic_bench, failures | 0 | 0 | | logic | RTL |
| logic_reset, unknown outputs | 0 | 0 | | reset | RTL |
| fine_resolution | 0.1 C | 0.096 C across the lock band at ff_cold and 0.083 C across it at tt, each the widest step between neighbouring fine codes at its corner, band held | all four | model | model |
| fine_trip_error, after trim | ±1.5 C | 0.25 C, worst of 8 samples | tt, 1.8 V, sample 8 | model | model |
| fine_trip_error_stretch | ±0.8 C | met | | model | model |
| fine_trip_error_untrimmed, reported | | -5.7 to 14.8 C over 8 samples | tt, 1.8 V | model | model |
| fine_jitter_estimate, reported | | 0.0009 C rms, an estimate, worst of 8 samples | tt, 1.8 V | model | model |
| model_agreement | ±1 LSB | 0 at every corner, correction on | all four | agree | model against extracted |
| setpoint_step_corrected | 1 to 3 C | 2.55 to 2.60 C, the die's own 1.8 V line | all four | model | extracted |
| correction_lead | 0 periods | 17.3 periods, least, with the pipeline at 42 clk | ff_cold | model | model |
| count_line_error, reported | | 0.02 C, worst 0.34 C | tt, ss | model | model |
| fine_trip_error_corrected, reported | | 0.40 C, worst of 8 samples | tt, 1.8 V, sample 8 | model | model |
| logic_setup_slack | 0 ns | 0.299 ns, worst | slow Liberty, 5 % derate | flow | routed netlist |
| logic_hold_slack | 0 ns | 0.111 ns, worst | fast Liberty, 5 % derate | flow | routed netlist |
| logic_route, router violations | 0 | 0 | | flow | routed netlist |
| logic_area, reported | | 36 920 um2 die | | flow | routed netlist |
| logic_energy, reported | | 1.83 nJ per corrected fast conversion at the tt ring periods of an earlier drawn core, 0.80 nJ of it in the clock tree | typical Liberty | flow | routed netlist |
| logic_energy_budget | 2 nJ | 1.83 nJ | typical Liberty | flow | routed netlist |
| logic_cells_budget | 20 000 um2 | 27 135 um2, missed after three recorded attempts, pending | | flow | routed netlist |
| logic_equivalence, unproven outputs | 0 | 0, 70 of 70 partitions proven | | equivalence | synthesised netlist |
| logic idle power, reported | | 110 uW with clk running | typical Liberty | flow | routed netlist |
| reset test, unknown outputs after 3.5 ns | 0 | 0 | | flow | routed netlist |
| fast conversions against the RTL, differences | 0 | 0, correction off and on | | flow | routed netlist |

signoff words every row of this kind of configuration as met or missed "on the schematic", also where the bench ran the extracted core. The level column above gives the view that each bench ran. In that run `signoff run signoff/tripsense.toml` met all 35 rows of the specification and the logic, met the lean control's energy and equivalence rows, missed its cell budget, which is on the pending list with three recorded attempts (design note "Lean control over its cell budget"), caught all three of its planted faults and ended `SIGNOFF OPEN`. The logic bench held the correction's burst, from the synchronised K-th reference edge to the request, to 33 clk cycles in each of its 35 corrected conversions, against a budget of 40.

fine_resolution is the largest step between the trip temperatures of neighbouring fine codes over 0 to 100 C, with the ratio held at 1/2 over the band that the lock run measured (datasheet, sections Lock run and Model). Where the ratio passes 1/2 the rings of the drawn core still pull each other, over 0.009 C at tt and 0.024 C at ff_cold, and at both corners the step across that band is the widest (the model bench prints it as fine_step_band_c). The row is met at every corner, at ff_cold by 4 %.

`signoff run signoff/tripsense_core.toml` signs off the drawn core alone. It passes the kit's KLayout deck and Magic's rules with no error, matches the layout to the schematic in LVS, extracts 679 fF of wiring, and holds the reference ring's first period on the drawn core within 10 % at tt, ss_hot and ff_cold. That configuration ends `SIGNOFF PASS`.

The release check, `signoff run signoff/tripsense.toml --release`, last ran on a clean clone of revision fb1813b on 2026-12-24 and ended `SIGNOFF PASS`. That revision took the fine step of the rings alone, with the lock band left out, and had the previous drawn core, so its check does not stand for this revision, and the release check has not been run on this one.

The extracted figures of the sweep and every figure of the model take each ring's free-running period from runs in which the reference ring runs alone and then the sensing ring, so that neither pulls the other (`make free-check` compares that ratio at 20 C with each ring run alone: 0.4 ppm apart at ff_cold and 1.6 ppm at tt, where both rings started together read 39 ppm and 32 ppm low; run of 2026-12-25 on this revision's core).

The lock run (`make lock-run`, outside CI) simulated the extracted core with 10 ohm in each supply rail where the period ratio passes 1/2 and 3/5, the fractions inside 0 to 100 C at tt, ff_cold and ss_hot, at 0.25 C steps over about three beats each, and took the band that the rings hold from their phase pull (datasheet, section Lock run). No step locks. The band at 1/2 is 0.009 C at tt (39.1 C), 0.024 C at ff_cold (10.7 C) and 0.008 C at ss_hot (72.6 C), and at 3/5 0.003 C at tt (92.9 C) and at ff_cold (67.7 C). The model holds the ratio at 1/2 over that band. That run, of 2026-12-25, simulated this revision's core.

The planted faults are patches that the sign-off applies to a copy of the project, and each must turn a passing row into a failing one. In the sign-off run of this revision every one was caught.

| fault | slip | row that catches it | figure with the fault |
|---|---|---|---|
| p3_diode_link | P3 drawn as a plain diode, so its power-down link never opens | idle_current_schematic | 170 uA against 100 nA |
| ref_switch_length | the length of the reference ring's second fall switch typed 2.6 for 0.26, redrawn and extracted | fine_resolution_widest (fine_resolution at ff_cold) | 0.118 C at ff_cold against 0.1 C (model) |
| start_in_stop | a start edge kept from the first STOP cycle is dropped | logic_bench | 57 failures against 0 |
| resistor_via | via2 left out of the bias resistor's head stacks | lvs of tripsense_core | layout and schematic do not match |

`make equivalence-test` gave 2 unproven outputs on the netlist with its planted gate (tests/cases/equivalence_gate.patch). The open rows, each with its figure or reason, are listed in `signoff/pending`. The tripsense datasheet gives the characterisation at all four corners and the curves.

## Use

```
make typical    # one fast conversion of the whole circuit at tt
make check      # the tests as CI runs them
make mismatch   # the eight mismatch samples at tt, with each sample's period ratios
make crossings  # each block's shortest bench at the crossings of the corners, outside CI
make layout     # tripsense_core drawn by Magic into build/layout
make wire-loads # the schematic view's wire loads from the drawn core's extraction, outside CI
make lock-run   # the rings on the extracted core at the period ratios 1/2, 3/5, 2/3 and 3/4, outside CI
make model      # the model bench at tt with its eight mismatch samples
make fine-run   # one fine conversion of the whole circuit on each side of the model's fine trip code, outside CI
make starver-share  # the share of the reference ring's fall that its NMOS starvers set, outside CI
make character  # the characterisation of both rings over temperature and supply on the schematic view, outside CI
make free-check # the model's free-running ratio at 20 C against each ring run alone, outside CI
make flow      # tripsense_ctrl through the kit's OpenROAD flow, its routed netlist simulated and its energy taken
make gate-test # the routed netlist's simulations and energy again, on the last routed design
make equivalence-test  # the equivalence bench on a copy of the synthesised netlist with one gate changed, which must not prove
make correction-corners  # the corrected trip shift on the extracted core at ss and ff with the capacitors at both extremes, outside CI
```

`make typical` builds the xschem netlists and the Verilator library of the control and runs the trip bench at tt. `make check` builds everything, runs the unit tests of the measurement code and the cosimulation smoke test, then runs `signoff run` on every configuration in signoff/, the drawn core's beside the main one on two cores, prints the period ratios of the mismatch samples and each bench's minutes, and ends with `signoff/pending`. The crossings and the characterisation are recorded in the datasheet and are not part of CI. The unit tests end with one expected failure, kept as a listed miss: the supply correction's bilinear form lies 0.082 % from the power law it stands for at C/C0 = 1.358 and g = -0.424, against the 0.08 % that the tripsense architecture gives it (section Supply correction).

`.ci/run` on a clean clone of revision f9ab33f spent 55 min 4 s in `make check` on 8 cores on 2026-12-25, 21:42 to 22:37 UTC, over the 30 minutes that CI aims at, which `signoff/pending` lists as ci_time. The sign-off's spec group took 48.3 minutes and its planted faults 5.1 minutes, and the drawn core's own configuration ran beside them. The sweep now also runs tt and ss at 1.98 V, and the trip deck at ss_hot was the longest run, 20.1 minutes. A model run at nice 19 outside CI shared the machine for about 20 minutes of it. The figures of this document come from an earlier clean-clone CI run of the same revision, 20:38 to 21:40 UTC, which passed in 61 min 59 s with studies outside CI running beside it at nice 19. The sign-off doubles every bench's time-out (`patience = 2`), as the trip decks at ss did not finish inside 30 minutes beside the other runs in an earlier CI run (design note "CI time over its aim"). `make check` prints each bench's minutes after the sign-off, taken from the file times of its run folders. In the run of 21:42 they were these.

| bench | runs | longest run (min) | run time (min) |
|---|---|---|---|
| trip | 4 | 20.06 | 63.1 |
| model | 12 | 8.50 | 55.4 |
| sweep | 6 | 8.68 | 47.8 |
| agree | 4 | 15.23 | 46.5 |
| core | 11 | 3.26 | 28.0 |
| flow | 1 | 24.89 | 24.9 |
| comparator | 12 | 0.93 | 8.0 |
| supply | 2 | 3.63 | 7.1 |
| equivalence | 1 | 0.73 | 0.7 |
| logic | 1 | 0.70 | 0.7 |
| powerdown | 1 | 0.15 | 0.2 |
| reset | 1 | 0.03 | 0.0 |
| all | 56 | 48.19 wall | 282.4 |

The trip deck at ss_hot on the extracted core is the longest of the simulations. The model bench runs each mismatch sample once, and the mismatch rows of the nonlinearity and the step take its runs. The sweep runs the schematic view and the extracted core at each corner.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice with its Verilator support, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys with eqy and sby, and the sky130A kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing row is on the pending list. In the CI run of this revision tripsense ends `SIGNOFF OPEN` on the lean control's cell budget alone and tripsense_core `SIGNOFF PASS`. The pending list also holds the CI time and the parts of the second release not built yet: the under-temperature window, the drawn comparator and the integration views.

## Layout of the project

| folder | content |
|---|---|
| xschem | leaf cells sense_osc, ref_osc, tc_bias, tspc_dff and time_comparator |
| spice | tripsense_core and tripsense_analog, hand-written, and the core's wire loads from its extraction |
| layout | the Magic script that draws tripsense_core and the wire-load generator |
| rtl | tripsense_ctrl and its cosimulation wrapper |
| benches | the ngspice decks and command benches that CI runs, the shared whole-circuit netlist and host, and their measurement code |
| studies | the configurations of the studies that gate nothing and run outside CI by their make targets, and the command benches that only they run |
| model | the Python model of errors, noise and the host's trim |
| flow | the stock OpenROAD flow's configuration, SDC and run script for tripsense_ctrl |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests, logic benches and planted faults |
| doc | datasheet, control logic, design review, design notes and the plots with their generator doc/plots.py |
