tripsense datasheet
===================

tripsense compares die temperature with a 16-bit code M and sets an over-temperature flag when
the die is above the temperature that M stands for. The sensing ring (sense_osc) is a NAND-closed
ring of seven long-channel stages, each loaded by a kit MIM capacitor, and its period rises with
temperature through mobility. The reference ring (ref_osc) has the same stage count, and part of
each stage's delay is starved by currents copied from tc_bias, a diode-connected P1, N1 and P3
stack of low-threshold devices with a kit degeneration resistor. The bias gives the reference
period a negative temperature coefficient and a curvature that matches the sensing ring's, so the
ratio R = Td/Tc of the two periods is linear in temperature.

Both rings start from rest on the same clock edge. The control counts N sensing periods to set
t_d and M reference periods to set t_a_hi, with t_a_lo set H codes earlier. The time comparator,
two TSPC flip-flops clocked by t_d, takes t_a_hi and t_a_lo, so the flag is set when M·Tc < N·Td,
cleared when (M - H)·Tc > N·Td, and held between the two. The code at which the flag trips is
M* = N·R(T). The method is that of "A Time-Domain CMOS Oscillator-Based Thermostat with Digital
Set-Point Programming" (Sensors, 2013), sections 2.1 to 2.3. The control logic is described in the
document Control logic.

Figures below come from the sign-off run in the CI on a clean clone of revision f9ab33f on
2026-12-25, 20:38 to 21:40 UTC (``signoff run signoff/tripsense.toml``, signoff 1.6c), unless
another run is named. The revisions after it change only the documents and one row's written
reason, so "this revision" below names them all. Rows that the specification sets on transistors or
on the extracted layout are simulated on the drawn tripsense_core, extracted with capacitance only,
and so are the core, trip and sweep benches' other figures. The ratio nonlinearity, the supply
shift, the characterisation and the diode overdrives are simulated on the schematic view, with
junction areas and the wire loads taken from the drawn core. The comparator is schematic. The
model's figures are named as such, with their parameters from the extracted core. The studies
outside CI that name a run of 2026-12-25 ran on this revision's core, except where a section says
otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - width
     - meaning
   * - vdd, vss
     - supply
     -
     - 1.62 to 1.98 V
   * - clk
     - in
     - 1
     - 125 MHz host clock
   * - rst_n
     - in
     - 1
     - asserts asynchronously, released through two clk flip-flops
   * - start
     - in
     - 1
     - rising edge starts a conversion, accepted in IDLE and kept when it arrives in STOP
   * - mode
     - in
     - 1
     - 0 fast (N_FAST = 208), 1 fine (N_FINE = 6656), taken with start
   * - setpoint
     - in
     - 16
     - trip code M, taken with start
   * - hyst
     - in
     - 5
     - window H in codes, taken with start and clamped to M
   * - flag
     - out
     - 1
     - over-temperature, updated at done, 0 after reset
   * - busy
     - out
     - 1
     - high from the first START cycle to the last STOP cycle
   * - done
     - out
     - 1
     - one clk pulse on the last STOP cycle, flag valid
   * - c0_set, c0_release
     - in
     - 20 each
     - the die's reference count at 1.8 V at the set and at the release point, 4 fraction bits, 0
       turns the supply correction off; the pair is taken with start, the release pair while the
       flag is set
   * - gain_set, gain_release
     - in
     - 16 each
     - the correction's exponent g at each mark, signed, 14 fraction bits; outside (-1, 1) the
       correction is off
   * - ref_count
     - out
     - 16
     - clk cycles over the first 48 (fast) or 1536 (fine) reference periods of the last
       conversion, valid with done

The control (tripsense_ctrl) and the analog side (tripsense_analog, the core, its ring clock buffers
and the time comparator) are joined by bias_en, sense_en, ref_en, t_d, t_a_lo and t_a_hi from the
control and sense_clk, ref_clk, q_lo and q_hi back to it (document Control logic, section Ports). No
top level joins the two yet, so the integrator makes these connections. The control's flow buffers
none of its ports and times each of these six into 5 fF. Each of bias_en, sense_en, ref_en, t_d,
t_a_lo and t_a_hi is driven by a kit buf_2 placed at its pin of tripsense_analog, as in the
whole-circuit deck, with no more route than tripsense_analog carries (8 fF on t_d, t_a_lo and
t_a_hi). t_d clocks the comparator's two TSPC flip-flops directly, and a slower t_d edge can leave
q_hi at 0 after a conversion that read 0, so the flag is missed.

Operation
---------

A fast conversion lasts N_FAST·Td plus 22 to 23 clk cycles from the accepted start edge to done.
The bias is on only from ARM to STOP, and in idle the bias and both rings draw leakage alone.
tc_bias in power-down opens P3's diode link with a transmission gate, turns the mirror switch Ns2
off and pulls vbp to vss and vbn to vdd, so the stopped reference ring holds its rest state on full
rails. The gate's pfet and the other pfets that hold the whole supply are 0.35 um long, because
the minimum-length pfet_01v8 leaks about 0.1 uA per um at ff and 100 C (design note "Idle current
at fast and hot"). A reset in mid-conversion drops every enable at once and leaves the same rest
state, so the next conversion starts cleanly.

Supply correction
-----------------

The two rings follow the supply differently: at tt the reference period's dlnT/dVDD is about
0.6 /V steeper than the sensing period's at 0 C and 0.3 /V at 100 C, which alone would move the
trip by 53.3 C at 0 C and 35.1 C at 100 C over 1.62 to 1.98 V. The reference period is nearly a
pure gauge of the supply at a given temperature, so the control measures it in every conversion
and scales its sense count. It counts clk cycles over the first K reference periods of RUN
(K = 48 in fast mode, 1536 in fine mode) into C, given on ref_count with done, and sets t_d at

   N' = N·((1 - g)·C + (1 + g)·C0) / ((1 + g)·C + (1 - g)·C0)

rather than at N, where C0 is the die's own count at 1.8 V and g the exponent that the host
programs for the mark that decides the conversion (the set pair while the flag is clear, the
release pair while it is set). The bilinear form stands for N·(C/C0)^(-g) within 0.082 % over the
range of C/C0 in use. The sense counter counts both edges of sense_clk, so N' has half-count
resolution, rounded to the nearest half count. C0 = 0 turns the correction off (N' = N exactly),
as does g outside (-1, 1). The document Control logic gives the formats, the count's offset of
two clk cycles and the pipeline, which takes at most 35 clk cycles, 33 of them the burst that
forms N', and two sensing periods from the K-th reference edge to N' in the sense domain.

Host procedure
~~~~~~~~~~~~~~

1. Trim at 0 C and 100 C at 1.8 V with C0 = 0. At each temperature the host finds the fine trip
   code by bisection and reads ref_count, the fine count C, from the same conversions.
2. At each trim temperature, two more fine bisections at 1.62 V and 1.98 V give the trip code and C
   there. g is the slope of ln(trip code + 1/2) against ln C through the 1.8 V point, fitted to
   the two other supplies.
3. For a mark at temperature T the host programs the trim line's whole code, C0(T) from ln C
   interpolated between the two trim counts with the design's quadratic term of 3.23e-6 /C2
   (mode in use, with four fraction bits), and g interpolated linearly between the two trim
   temperatures. Set and release marks each get their own pair.
4. An untrimmed part runs with C0 = 0. A C0 that is not the die's own, the design's typical count
   for example, reads the process spread of the reference period as supply and moves the trip by
   several codes at the slow and fast corners.

Results
~~~~~~~

The supply bench runs the schematic view at tt at 1.62, 1.71, 1.8, 1.89 and 1.98 V, at the row's
temperature and 2 C above it, fits ln Td, ln Tc and the edge offsets over the supply, and takes
the trip on a 1 mV grid with the control's integer arithmetic (the count's whole cycles, N' in
half counts), against the die's own C0 and the host's g at 1.8 V. The figures are from the
sign-off run of this revision.

.. list-table::
   :header-rows: 1

   * - figure, tt, schematic
     - 0 C
     - 100 C
     - limit
   * - trip shift over 1.62 to 1.98 V, corrected (C)
     - 1.33
     - 1.68
     - 3
   * - trip shift over 1.62 to 1.98 V, uncorrected (C)
     - 53.3
     - 35.1
     - 
   * - largest single jump on the 1 mV grid (C)
     - 0.62
     - 0.86
     - 
   * - C at 1.62, 1.8, 1.98 V (fast mode)
     - 356, 262, 207
     - 274, 222, 188
     - 
   * - host's g
     - -0.424
     - -0.277
     - 

.. figure:: plots/supply.png

   Trip offset against the 1.8 V trip over the supply, corrected and uncorrected, tt, schematic.

What is left is the count's own step (one count is about 0.3 to 0.5 C of trip), the half count of N'
and the bilinear form's departure from the power law between the pinned 1.8 V point and the two
ends.

At the process corners the shift is taken the same way on the extracted core, each die with its own
C0 and the g that the host would measure on it, and with the capacitors at either extreme against
the devices (``signoff sim studies/correction_corners.toml supply_extracted --corner
ss_cap_high,ss_cap_low,ff_cap_low,ff_cap_high --at temp=0,100 --samples 0 -j 4 --out
build/correction_corners`` of 2026-12-25, ``make correction-corners``). The model's arithmetic is
the control's.

.. list-table::
   :header-rows: 1

   * - process, capacitors
     - corrected shift at 0 C and 100 C (C)
     - uncorrected (C)
     - host's g at 0 C and 100 C
   * - ss, high
     - 1.44, 1.59
     - 64.0, 42.8
     - -0.475, -0.317
   * - ss, low
     - 1.88, 1.85
     - 71.1, 50.2
     - -0.496, -0.348
   * - ff, low
     - 1.62, 1.79
     - 41.0, 25.5
     - -0.359, -0.221
   * - ff, high
     - 1.27, 1.51
     - 34.8, 18.9
     - -0.326, -0.177

g moves with process and with the capacitors, which is why the host measures it on each die rather
than scaling one value by C0. Every case stays inside 3 C, at most 1.88 C at ss with low
capacitors and 0 C.

At the process corners the corrected trip follows each die's own line at 1.8 V, so the fast step
with the correction on is that line's step, 2.60 C at tt, 2.58 C at ss and 2.55 C at ff on the
extracted core (model bench, row setpoint_step_corrected), against 2.30 to 2.73 C at each corner's
own supply and up to 2.86 C at 1.98 V without it. The corrected latency is 7.67 us at ss_hot and
7.24 us at ss_cold (trip deck), because N' there is about 7 % above N. The model prints the lead of
the count over t_d for a die 3 sigma low in R (R spread taken as 5.3 %, the widest that a drawn
core's samples gave) less the pipeline, taken at 42 clk cycles and two sensing periods: at least
17.3 reference periods at the corners (ff_cold) and 14.6 over the mismatch samples, and the row
correction_lead holds it above 0. The host's C0 line leaves 0.02 C of trip at tt, up to 0.34 C at ss
and 0.24 C at ff, and up to 0.16 C over the samples (row count_line_error), inside the 0.5 C past
which the host would read the count at a third trim temperature. With it the fine trip error of a
part in use, trimmed and with the correction on at 1.8 V, is at most 0.40 C over the eight samples
(row fine_trip_error_corrected).

Electrical characteristics
--------------------------

The columns are corners, with the level of each figure in its row.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - start to valid flag, fast mode, correction on (us), extracted
     - 4.43
     - 7.67
     - 7.24
     - 2.82
     - 8, stretch 4
   * - conversion energy, analog and comparator (nJ), extracted
     - 0.93
     - 0.92
     - 0.80
     - 1.00
     - 2 at tt
   * - fast set-point step (C per code), extracted
     - 2.60
     - 2.30
     - 2.30
     - 2.73
     - 1 to 3
   * - fast set-point step at 1.98 V (C per code), extracted
     - 2.82
     - 2.86
     - 
     - 
     - 1 to 3
   * - ratio nonlinearity after a linear fit, taken at 0, 20, 40, 60, 80 and 100 C (C), schematic
     - 0.05
     - 0.20
     - 
     - 0.25
     - 0.5
   * - ratio nonlinearity after a linear fit, taken at 0, 20, 40, 60, 80 and 100 C (C), extracted
     - 0.08
     - 0.16
     - 
     - 0.28
     - reported
   * - trip shift over 1.62 to 1.98 V, corrected (C), 0 C and 100 C, schematic
     - 1.33, 1.68
     - 
     - 
     - 
     - 3
   * - sensing ring frequency, 0 C and 100 C (MHz), extracted
     - 51.8, 42.6
     - 34.3, 29.7
     - 
     - 72.7, 58.0
     - 125
   * - reference ring frequency, 0 C and 100 C (MHz), extracted
     - 22.2, 26.2
     - 12.0, 16.5
     - 
     - 35.0, 38.2
     - 125
   * - first period against the steady one, reference ring (%), extracted
     - -0.05
     - -0.08
     - -0.02
     - -0.08
     - ±10
   * - settled idle current, 0 C and 100 C (nA), extracted
     - 0.21, 14.9
     - 0.18, 2.7
     - 
     - 0.61, 78.6
     - 100
   * - bias settling in ARM, of 96 ns (ns), extracted
     - 73.5
     - 85.3
     - 82.1
     - 59.9
     - 
   * - bias current in operation (uA), extracted
     - 30.9
     - 21.9
     - 15.6
     - 47.5
     - 
   * - largest period ratio over 0 to 100 C, extracted
     - 0.61
     - 0.56
     - 
     - 0.66
     - 0.9
   * - comparator aperture (ps), schematic
     - 17.1
     - 28.8
     - 29.5
     - 9.3
     - 100

Rows that sweep temperature (step, nonlinearity, ratio) set their own temperatures, so ss_cold gives
the same sweep as ss_hot, and the step at 1.98 V is the sweep at tt and ss with 1.98 V and each
corner's passives (row setpoint_step_high_supply). Their extracted figures take each ring's
free-running period, as the model does (section Model), and the core bench's rows at 0 C and 100 C
put the slow process in the ss_hot column. The sensing ring's first period is within 0.005 % of its
steady one at every corner. At every corner the trip bench resets the control 2 us into a measuring
conversion, and neither done nor t_d rises after the reset, nor does a ring clock from 100 ns after
it until the next RUN. In the three conversions that follow, the flag is right each time, exactly
one t_d edge rises per conversion and no ring edge reaches a counter between start and RUN. Idle
current is taken 5.1 to 5.5 us after the power-down that ends a conversion. Bias settling is the
time from bias_en to the last moment that vbp or vbn is more than 5 mV from its value at RUN.

Characterisation
----------------

The character bench runs the core's schematic view at 0, 25, 50, 75 and 100 C and at 1.62, 1.8 and
1.98 V. It gates nothing and runs outside CI (``make character``), and the figures below are from
``signoff sim studies/character.toml character --samples 0 -j 2 --out build/character`` of
2026-12-25 on the core before the reference stage load was cut to a 3.09 um MIM, not repeated on
this one. On this core the reference ring runs about 6 % faster at every point, and the host's g
from the supply bench moved by less than 0.001, so its laws over temperature and supply are close
to those below. The process of each column is that of the corner, and ss_cold repeats ss_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sensing ring at 25 C, 1.8 V (MHz)
     - 49.2
     - 39.7
     - 60.1
   * - reference ring at 25 C, 1.8 V (MHz)
     - 22.8
     - 17.8
     - 28.9
   * - sensing period TC at 50 C (%/C)
     - 0.189
     - 0.168
     - 0.205
   * - reference period TC at 50 C (%/C)
     - -0.166
     - -0.199
     - -0.142
   * - sensing dlnT/dVDD at 0 C and 100 C (1/V)
     - -0.87, -0.77
     - -0.91, -0.79
     - -0.85, -0.75
   * - reference dlnT/dVDD at 0 C and 100 C (1/V)
     - -1.52, -1.06
     - -1.74, -1.18
     - -1.35, -0.98
   * - sensing curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - -2.85, -2.89, -2.74
     - -2.46, -2.56, -2.43
     - -3.09, -3.11, -2.96
   * - reference curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - 6.36, 3.22, 1.49
     - 8.85, 4.27, 1.89
     - 4.72, 2.47, 1.17
   * - R at 0 C and 100 C
     - 0.418, 0.596
     - 0.403, 0.582
     - 0.436, 0.618
   * - ratio slope s (%/C)
     - 0.352
     - 0.363
     - 0.345

The ratio is linear when the curvature of ln R equals -s²/2, about -6 ppm/C2. At 1.8 V the
difference of the two rings' curvatures is -6.1 ppm/C2 at tt, so the compensation is centred. It
moves to -9.2 ppm/C2 at 1.62 V and -4.2 ppm/C2 at 1.98 V, because the stack's overdrive changes with
the supply. The sweep of this revision, run at each process corner with that corner's supply, leaves
0.20 C of nonlinearity at ss_hot and 0.25 C at ff_cold on the schematic view, and 0.16 C and 0.28 C
on the extracted core, taken at 0, 20, 40, 60, 80 and 100 C.

The supply laws do not match. The reference ring's dlnT/dVDD is 0.64 /V steeper than the sensing
ring's at 0 C and 0.30 /V steeper at 100 C (tt), and that difference, not the curvature, is what
moves the trip by 53.3 C over the supply range at 0 C (supply bench). The design note "Trip shift
with supply" records the three attempts made against it in the circuit, and the control's supply
correction closes it (section Supply correction).

Diode overdrives
----------------

The sweep bench prints each diode's gate voltage less the device's own threshold, with the bias
settled before RUN, and keeps the lowest over its six temperatures. The thresholds are probed by
schematic device name, so these figures stay on the schematic once the core is drawn.

.. list-table::
   :header-rows: 1

   * - device
     - tt, 1.8 V
     - ss, 1.62 V
     - ff, 1.98 V
   * - P1 (mV)
     - 370
     - 254
     - 485
   * - N1 (mV)
     - 157
     - 110
     - 203
   * - P3 (mV)
     - 333
     - 236
     - 438

The lowest value of each is at 0 C. Every diode stays in strong inversion at ss and 0 C with
1.62 V, which is the headroom case of the low-threshold stack.

Budgets over the supply
-----------------------

The sweep runs 0 to 100 C at each process corner with that corner's own supply, and at tt and ss
also with 1.98 V, where dR/dT is least. The plan budgets dR/dT between 1/(2.6·N) = 0.00185 /C and
1/(1.5·N) = 0.00321 /C at N = 208, which is a fast step of 1.5 to 2.6 C, and R below 0.9
everywhere. The figures are from the extracted core.

.. list-table::
   :header-rows: 1

   * - process and supply
     - dR/dT (1/C)
     - lowest R
     - highest R
     - fast step (C per code)
   * - tt, 1.8 V
     - 0.00185
     - 0.428
     - 0.614
     - 2.60
   * - tt, 1.98 V
     - 0.00170
     - 0.473
     - 0.643
     - 2.82
   * - ss, 1.62 V
     - 0.00209
     - 0.348
     - 0.557
     - 2.30
   * - ss, 1.98 V
     - 0.00168
     - 0.470
     - 0.638
     - 2.86
   * - ff, 1.98 V
     - 0.00176
     - 0.482
     - 0.658
     - 2.73

R stays below 0.9 at every corner. dR/dT falls as the supply rises, so the fast step is widest at
1.98 V, and at ss with 1.98 V it keeps 4.8 % of margin to the specification's 3 C, against the fifth
that the plan allowed. At 1.98 V dR/dT lies under the budget's lower bound at every process. On the
schematic view with the former 2 fF wire estimates the steps were 2.04 to 2.36 C at each corner's
own supply. Inside the range the extracted ratio passes 1/2 at about 39 C at tt, 11 C at ff and 73 C
at ss, and 3/5 at about 93 C at tt and 68 C at ff (lock run).

Lock run
--------

``make lock-run`` runs the extracted core with 10 ohm in each supply rail, an estimate of its 2 um
metal1 rails and the routing to them, at the corners where the ratio passes 1/2, 3/5, 2/3 or 3/4
inside 0 to 100 C (tt, ff_cold and ss_hot). A coarse run at -10 to 115 C in 25 C steps finds the
crossings. Each coarse step runs for 1000 ns, and a step whose slower ring gives fewer than ten
edges after settling runs again for ten of its periods with a quarter to spare (design note "Coarse
window of the lock run"). Around each crossing the run steps the temperature by 0.25 C, four steps
on each side, and runs each step for about three beat periods of the unlocked rings. A step sticks
when its phase stops slipping.

A band much narrower than the steps is taken from the rings' phase pull. Over p reference periods
of a p/q crossing the sensing ring advances by q of its periods plus a slip that depends on the
rings' relative phase. A Fourier series of three harmonics in that phase, fitted to the advances
of all eight steps with an offset of each step's own, gives the spread of the slip over the phase,
which is the detuning that a lock can hold. Over the slope of the advance against temperature it
is the band in C, and the fit's residue gives its uncertainty.

.. list-table::
   :header-rows: 1

   * - corner
     - fraction
     - crossing (C)
     - ratio off the line at -0.5, -0.25, +0.25, +0.5 C (ppm)
     - steps held
     - band from the phase pull (C)
   * - tt
     - 1/2
     - 39.1
     - 1.0, 1.4, -3.0, -1.3
     - 0
     - 0.009 ± 0.002
   * - tt
     - 3/5
     - 92.9
     - -2.6, -1.8, -1.4, -1.6
     - 0
     - 0.003 ± 0.002
   * - ff_cold
     - 1/2
     - 10.7
     - 5.8, 8.0, -5.4, -6.7
     - 0
     - 0.024 ± 0.004
   * - ff_cold
     - 3/5
     - 67.7
     - 3.3, 1.7, 2.3, 0.5
     - 0
     - 0.003 ± 0.004
   * - ss_hot
     - 1/2
     - 72.6
     - -0.6, -0.1, -0.2, 0.9
     - 0
     - 0.008 ± 0.001

No step sticks, and every step lies within 10 ppm of the line through the outer steps. The band at
1/2 is a tenth of a fine step at tt and ss_hot and about a third of one at ff_cold, and the model
holds the ratio at 1/2 over it (section Model). On the extracted core 3/5 passes inside the range at
tt and ff_cold, and 2/3 and 3/4 at no corner. The band that is left comes from the 0.03 fF that the
extraction still holds between the two rings (design note "Rings locked through crossing wires").

Each corner ran as ``signoff sim studies/lock_run.toml lock_run --corner CORNER -j 1 --samples 0
--out build/lock_run_CORNER`` of 2026-12-25 on this revision's core, the three corners side by side
beside other runs (552 us of simulated time in 102 minutes at tt, 401 us in 80 minutes at ff_cold
and 526 us in 97 minutes at ss_hot, its coarse window 1550 ns at -10 C).

Fall starvers of the reference ring
-----------------------------------

Every reference stage pulls down through an NMOS starver (nfet_01v8_lvt, W 22.19 um, L 1.78 um, four
fingers, gate on vbn) with 3.7 times the W/L of N1, the diode it copies. The rise starvers have 1.03
times the W/L of P3. ``make starver-share`` (``signoff sim studies/starver.toml starver --corner
tt,ss_hot,ff_cold -j 1 --samples 0 --out build/starver_share``) measures how much of the fall the
starvers set, on the core's schematic view at 0 C and 100 C with each corner's process and supply.
The bench runs the ring as designed and again with a copy of ref_osc in which only the starvers'
gate is moved from vbn to vdd. The falling half of the period is the sum of the seven stages' delays
from input rise to output fall at mid-supply, and the starvers' share is the part of it that the
lifted gate removes. The peak drain voltage is that of stage 4's starver after settling, against the
saturation voltage that the model gives it. The figures are from that run of
2026-12-25 on this revision's core.

.. list-table::
   :header-rows: 1

   * - process and supply
     - falling half, 0 C and 100 C (ns)
     - rising half (ns)
     - falling half, gate on vdd (ns)
     - starvers' share of the fall (%)
     - peak drain voltage against saturation voltage (mV)
   * - tt, 1.8 V
     - 11.2, 11.2
     - 32.1, 25.5
     - 9.30, 9.46
     - 17.3, 15.8
     - 101 of 139, 109 of 203
   * - ss, 1.62 V
     - 21.4, 18.8
     - 58.5, 39.2
     - 17.9, 16.1
     - 16.3, 14.0
     - 99 of 105, 98 of 164
   * - ff, 1.98 V
     - 6.69, 7.19
     - 20.8, 18.0
     - 5.37, 5.89
     - 19.7, 18.1
     - 109 of 173, 122 of 241

The starvers set 14 to 20 % of the fall, and so about 5 % of the period, because the fall is only a
quarter to a third of it. Their drain stays below the saturation voltage at every point (within
7 mV at ss and 0 C), so they work as resistors in triode and not as current sources. The rising
half moves by 0.3 ns or less when they are lifted. The label in ref_osc says so.

The same bench runs a narrowed copy whose starvers have 1.03 times the W/L of N1, as the rise
starvers have of P3 (W 6.23 um, L 1.78 um, one finger). Measured against the same copy with its gate
on vdd, those starvers set 47 to 58 % of the fall, and their drain rises to 430 to 553 mV, well into
saturation. The falling half grows 1.8 to 2.2 times and the reference period by 28 to 33 %. That
resize is left for a later change. The curvature of the reference period was set at tt, ss 1.62 V
and ff 1.98 V through the starved share (design review, row DR3), and the supply law follows the
same share, so both would have to be set again. The longer reference period also lowers R, and with
it dR/dT, by about a quarter, which by arithmetic from these periods would raise the fast step from
2.30 to 2.86 C to about 3.0 to 3.7 C against the specification's 3 C, unless N_FAST or the stage
load changed with it.

Idle current
------------

The core bench takes the settled supply current of the extracted core 5.1 to 5.5 us after the
power-down that ends a conversion, at 0 C and 100 C of each process corner (nA). The powerdown
bench takes the same current on the schematic view at tt and 100 C (14.9 nA), so that a fault in a
block's schematic is still seen once the core is drawn.

.. list-table::
   :header-rows: 1

   * - process and supply
     - 0 C
     - 100 C
   * - tt, 1.8 V
     - 0.21
     - 14.9
   * - ss, 1.62 V
     - 0.18
     - 2.7
   * - ff, 1.98 V
     - 0.61
     - 78.6
   * - ff, 1.62 V
     - 
     - 71.4

Most of what remains at ff and 100 C is subthreshold leakage of the rings' off pfet_01v8_lvt
pull-ups. Before the design note "Idle current at fast and hot" the core drew 168 nA at ff,
1.98 V, 100 C.

Crossings
---------

``make crossings`` runs the core bench (the extracted core) and the comparator bench (tspc_dff and
time_comparator, schematic) at the two crossings of the specification's ranges, with the passives
at the opposite extreme from the transistors. The figures are from that run of
2026-12-25.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 1.62 V, 100 C, R and C high
     - ss, 1.62 V, 0 C, R and C low
     - limit
   * - sensing ring (MHz)
     - 37.8
     - 40.3
     - 125
   * - reference ring (MHz)
     - 21.1
     - 15.1
     - 125
   * - first period against the steady one, sensing and reference (%)
     - 0.001, -0.10
     - 0.001, -0.004
     - ±10
   * - settled idle current (nA)
     - 71.4
     - 0.19
     - 100
   * - bias current (uA)
     - 28.9
     - 17.5
     - 
   * - bias settling in ARM (ns)
     - 82.6
     - 79.9
     - 
   * - comparator aperture (ps)
     - 19.0
     - 29.5
     - 100
   * - comparator wrong reads
     - 0
     - 0
     - 0

Every row holds at both crossings. The first cut's tc_bias missed idle_current at the fast and hot
crossing with 116.7 nA (same bench and conditions), which the fix in the design note "Idle current
at fast and hot" mended. That case is kept as the row idle_current_fast_hot_low_supply (ff,
1.62 V, 100 C).

Mismatch
--------

The model bench and the comparator bench run eight fixed-seed mismatch samples at tt. Eight is the
sample count of the specification's fine trip error row, and since every sample must hold, eight
passing samples leave less than a 10 % chance that a quarter or more of dies would fail (0.75 to
the eighth power is 0.10). The model bench's runs of each sample give its free-running ratios on
the extracted core, and the mismatch rows of the ratio nonlinearity and the fast step take them
from there, so no die is simulated twice. ``make mismatch`` prints the table below, and CI prints
it after the sign-off run.

.. list-table::
   :header-rows: 1

   * - sample
     - R at 0 C
     - 20 C
     - 40 C
     - 60 C
     - 80 C
     - 100 C
     - nonlinearity (C)
     - fast step (C)
   * - 1
     - 0.4180
     - 0.4549
     - 0.4919
     - 0.5290
     - 0.5662
     - 0.6034
     - 0.090
     - 2.593
   * - 2
     - 0.4246
     - 0.4615
     - 0.4986
     - 0.5357
     - 0.5729
     - 0.6102
     - 0.083
     - 2.591
   * - 3
     - 0.4283
     - 0.4648
     - 0.5014
     - 0.5381
     - 0.5749
     - 0.6118
     - 0.084
     - 2.621
   * - 4
     - 0.4362
     - 0.4735
     - 0.5109
     - 0.5483
     - 0.5858
     - 0.6233
     - 0.064
     - 2.569
   * - 5
     - 0.4388
     - 0.4756
     - 0.5125
     - 0.5494
     - 0.5865
     - 0.6235
     - 0.068
     - 2.603
   * - 6
     - 0.4368
     - 0.4736
     - 0.5106
     - 0.5476
     - 0.5847
     - 0.6219
     - 0.077
     - 2.597
   * - 7
     - 0.4279
     - 0.4645
     - 0.5012
     - 0.5380
     - 0.5749
     - 0.6118
     - 0.079
     - 2.614
   * - 8
     - 0.4022
     - 0.4387
     - 0.4754
     - 0.5122
     - 0.5492
     - 0.5863
     - 0.120
     - 2.612
   * - sigma
     - 0.0121
     - 0.0122
     - 0.0123
     - 0.0124
     - 0.0125
     - 0.0125
     - 0.017
     - 0.016

Every sample holds the nonlinearity and step rows. The offset of R spreads by 2.8 % of its mean,
about 7 C of trip before trim, while the step spreads by 0.6 %. One P1, N1 and P3 stack sets the
current of all fourteen starving devices, so its mismatch is common to every stage and does not
average over the ring. The two-point trim at 0 C and 100 C takes out offset and slope, and what is
left is the nonlinearity above and the lock band (section Model). The comparator's decision point
lies 13.0 to 19.6 ps from the t_d edge over the eight samples (17.1 ps without mismatch).

Layout
------

tripsense_core is drawn by ``layout/tripsense_core.tcl`` in Magic with the kit's device
generators, and ``make layout`` writes it to build/layout. Each device's W, L and fingers are read
from the xschem netlists of sense_osc, ref_osc and tc_bias, so a resize redraws with no edit to the
script. The seven sensing stages (A) and seven reference stages (B) alternate ABBA on one row of
slots with the bias in a wider slot at the centre and a dummy slot at each end:

``D A1 B1 B7 A7 A2 B2 B6 X A6 A3 B3 B5 A5 A4 B4 D``

Each ring is folded over its seven places (1, 7, 2, 6, 3, 5, 4), so no ring hop spans more than five
slots and the loop closes beside its first stage. Every slot holds an n-channel band and, above it
in an n-well with its own n-tap ring, a p-channel band. The sensing ring's nodes run on metal3
tracks in a channel below the n-channel band, and the reference ring's, with vbp, vbn and the
bias's shared nets, in a channel above the p-channel band, each channel with a vss track on the
side of the bands. A ring reaches the band on the far side of its channel on metal4 inside its own
slots, so no wire of one ring crosses a wire of the other or the bias lines (design note "Rings
locked through crossing wires"). The sensing MIM capacitors lie below the low channel, the
reference ring's above the high channel and the bias resistor above it in the bias slot. The
n-channel devices face the low channel, with their vss rail between the bands, and the p-channel
devices face the high channel, with the n-well ring's bottom edge as their vdd rail. The bias's
n-channel devices face a channel of their own between the bands in its slot, whose nets that the
p-channel devices share rise to the high channel on metal4. A grounded metal4 line between every
sensing slot and its reference neighbour spans the bands. A p-tap guard ring, carrying vss,
surrounds the whole row. The dummies are a pull-down, a pull-up and a sensing MIM with every
terminal on its rail.

.. figure:: plots/layout.png

   The drawn core, 237.5 um by 51.8 um.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 237.5 um by 51.8 um, 12358 um2 with the port stubs
   * - slot pitch, bias slot
     - 12.9 um, 27.1 um
   * - centroids of the two rings
     - 2.0 um apart along the row, because the bias slot is wider than a stage slot
   * - centroids of the two rings' MIM capacitors
     - 43.7 um apart across the row, the sensing ring's below, because each ring's capacitors sit
       beyond its own channel
   * - wiring capacitance, all nets
     - 679 fF
   * - wiring on a ring node
     - 15 to 28 fF
   * - wiring on vbn and vbp
     - 112 fF and 60 fF
   * - coupling of the sensing ring to the reference ring, all pairs
     - 0.027 fF, at most 0.003 fF a pair
   * - coupling of the sensing ring to vbn and vbp, all pairs
     - 0.29 fF and 0.004 fF, at most 0.083 fF a pair
   * - vdd and vss rails
     - metal1, 2 um wide between the bands, about 15 ohm end to end

Area and wiring capacitance come from ``signoff run signoff/tripsense_core.toml`` of this revision,
which also passes the kit's KLayout deck and Magic's rules with no error and matches the layout to
the schematic in LVS. The per-net figures are read from the extracted netlist of ``signoff extract``
(capacitance only). The ports sense_en, ref_en, bias_en, sense_out and ref_out are metal3 stubs at
the left edge, vdd is on the n-well ring's left side and vss on the guard ring, all in metal and
labelled in the top cell, and vbp, vbn, p1_drain and n1_source carry labels for probing.

The schematic view of tripsense_core takes its wire loads from this extraction through
``layout/wire_loads.py`` (``make wire-loads``), with each net's wiring, coupling included, put to
vss. The first drawn core showed that the former estimate of 2 fF a ring node was a tenth of the
drawn wiring (design note "Wire loads of the drawn core").

Choice of N_FAST
----------------

The fast step is 1/(N·dR/dT), and dR/dT falls as the supply rises, so the step is widest at 1.98 V.
N_FAST = 208 was chosen on the schematic with the former 2 fF wire estimates, where dR/dT at each
corner's own supply was 0.00211 /C at tt, 0.00235 /C at ss and 0.00204 /C at ff, which gave 2.04 to
2.36 C per code and 5.99 us at ss_hot. On the extracted core dR/dT at 1.98 V is 0.00170 /C at tt,
0.00168 /C at ss and 0.00176 /C at ff, so the step is at most 2.86 C, 4.8 % inside the limit (row
setpoint_step_high_supply). With the supply correction on, a slow die at 1.62 V counts about 7 %
more sensing periods, and the latency at ss_hot is 7.67 us, 4 % inside the limit. A 3 C step at ss
with 1.98 V needs N of at least 199, and 8 us at ss_hot allows N up to about 217. The reference
stage load sets the step without moving t_d: the 3.09 um MIM runs the reference ring faster, which
raises R and dR/dT by the same factor, where a larger N would have added to the latency (design note
"Fast step over 3 C at ss with 1.98 V"). At tt the latency is 4.43 us, outside the 4 us stretch row.
The fine mode counts 32·N_FAST = 6656 periods, which makes its step 0.072 to 0.085 C per code away
from the lock band at each corner's own supply and 0.089 C at ss with 1.98 V (sweep step over 32).

Model
-----

The model (Python package ``model``) predicts the fine-mode step, the trip error after the host's
two-point trim and the fast trip code from simulations of the drawn core, and the model bench
(``benches/model_bench.py``) runs it at each corner and on each mismatch sample. Every figure in
this section is from the model, with its parameters taken from the extracted core.

The bench runs the extracted tripsense_core with its ring clock buffers and counter loads at 0, 20,
40, 60, 80 and 100 C. Each run gives each ring its free-running period, where the other ring
cannot pull it (design note "Rings pulled in the model's runs"). The reference ring starts alone
96 ns after bias_en, as in RUN, and runs for 14 rising clock edges. ref_en then falls, and the
sensing ring starts 50 ns later and runs alone for 14 edges, with the bias still on. The 0 C run
has windows long enough for ss at 1.62 V, and the other five are sized from it. A straight line
through each ring's edges from the third on gives its period and offset, so that its k-th edge
after its own enable lies at a + k·T. The counters close t_d on the N-th sensing edge and t_a on
the M-th reference edge, so the flag is set for every code M below

   M* = N·Td/Tc + (a_sense - a_ref)/Tc

and the trip code, the highest code whose flag is set, is the integer just below M*. The ratio
Td/Tc, the reference period and the offset term are each read through a cubic that passes all six
simulated points (not-a-knot ends, straight on outside 0 to 100 C), never through a fit that would
smooth out each die's own bow. Where the ratio passes 1/2 it is held at 1/2 over the band that the
lock run measured at that corner from the rings' phase pull (section Lock run), 0.009 C at tt, 0.024
C at ff_cold and 0.008 C at ss_hot, and a corner that the lock run did not reach (ss_cold) takes the
widest measured band. This band is the model's only lock effect. The fine step is the largest step
between the trip temperatures of neighbouring fine codes (N_FINE = 6656) whose trips lie inside 0 to
100 C, each trip found where M*, with the band held, first reaches its code on a 0.005 C grid, as
for the error rows. The same runs give each sample's fast step and ratio nonlinearity, which the
mismatch rows hold.

Time step
~~~~~~~~~

The drawn core's runs of the model, the sweep, the agreement bench and the trip deck take a largest
step of 100 ps, and the whole-circuit decks keep ngspice's trtol of 7, which ngspice would otherwise
lower to 1 for the XSPICE devices. Against 50 ps the ratio moves by 230 to 310 ppm at tt and 330 to
610 ppm at ff_cold, smoothly over temperature, and the model's figures move as below (model bench at
tt and ff_cold on the previous drawn core, before each ring's tracks were moved to its own side of
the bands, once with the step at 50 ps in a copy and once as committed, not repeated on this core).
The trip deck's M* at tt moves from 95.034 to 95.059 codes and its latency and energy by less than
0.01 %. Both sides of the agreement take the same steps and the same trtol, so they share the step's
own error.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 50 ps
     - tt, 100 ps
     - ff_cold, 50 ps
     - ff_cold, 100 ps
   * - widest fine step of the rings alone (C)
     - 0.0847
     - 0.0846
     - 0.0894
     - 0.0890
   * - error after trim (C)
     - 0.36
     - 0.37
     - 0.53
     - 0.57
   * - ratio nonlinearity, extracted (C)
     - 0.099
     - 0.095
     - 0.276
     - 0.273
   * - fast trip code
     - 95
     - 95
     - 97
     - 97

Jitter estimate
~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the jitter is an estimate. A second deck opens each
ring at its third node with a voltage source, finds the switching threshold of stage 4 by a DC
sweep (the input at which its output equals its input), holds the input there and writes the
stage's input-referred noise density from 10 kHz to 100 GHz with .noise. An edge sees that noise
up to about one over its own transition time, so the density is integrated from 10 kHz to one
over the mean 10 to 90 % transition time of stage 4's input edges in the ring runs, and the result
divided by the input's slope through the threshold is the rms time error of one edge (design note
"Jitter estimate scaled by the stage's gain"). A period has 14 edges and independent edges add in
power, so t_d carries the edge error times the square root of 14·N and t_a that of the reference
ring times the square root of 14·M. Their sum in power over Tc is the rms error of one conversion
in codes, and divided by dM*/dT it is in C. Flicker noise below 10 kHz and the correlation of
flicker noise between edges are left out.

.. list-table::
   :header-rows: 1

   * - corner
     - sensing edge band (GHz)
     - sensing edge (ps)
     - reference edge band (GHz)
     - reference edge (ps)
     - largest bend (%)
   * - tt, 1.8 V
     - 0.45 to 0.59
     - 0.34 to 0.47
     - 0.18 to 0.21
     - 1.66 to 1.71
     - 1.6
   * - ss, 1.62 V
     - 0.33 to 0.42
     - 0.60 to 0.74
     - 0.11 to 0.14
     - 2.52 to 2.88
     - 0.4
   * - ff, 1.98 V
     - 0.59 to 0.78
     - 0.22 to 0.32
     - 0.27 to 0.28
     - 1.13 to 1.15
     - 0.6

The band and the edge span 0 to 100 C in the sign-off run of this revision, and the bend is the
largest distance of an inner temperature's edge from the straight line through its two neighbours,
so each estimate moves smoothly with temperature at every corner. The jitter of one fine conversion
is then 0.0007 to 0.0010 C rms, about a hundredth of a fine step.

Trim
~~~~

The host trims each part at 0 C and 100 C at 1.8 V. At each point it finds the fine trip code by
bisection over the 16-bit code, one fine conversion a step, each conversion with its own jitter draw
from a generator with a fixed seed. The search ends on the highest set code, half a code under M* on
average, so the trim line passes through each trip code plus one half. For a set temperature T the
host programs the line's code at T rounded to the nearest whole code. The error at T is the
temperature at which the die's M* (less one more jitter draw) first reaches that code, less T, taken
at every 0.01 C from 0 to 100 C, about a tenth of a fine step, and each die's figure is the error
farthest from zero with its sign (design note "Trim error stepping over the lock band"). The error
before trim takes the typical die's line instead (tt without mismatch, 2851.5 + 12.33·T codes, typed
into the model from the tt run of the bench) and is taken at 1.8 V only.

Results
~~~~~~~

The fine step and the trimmed error are taken at each corner's own supply for the resolution row and
at 1.8 V for the error rows, where the trim is made. The rows at each corner's own supply and the
mismatch samples below come from the sign-off run of this revision. The error rows take their
samples at tt alone, so the ss and ff rows at 1.8 V come from ``signoff sim signoff/tripsense.toml
model --corner ss_hot,ff_cold --at vdd=1.8 --samples 0 --out build/model_work/corners_1v8`` of this
revision.

.. list-table::
   :header-rows: 1

   * - process and supply
     - widest fine step (C per code)
     - error after trim (C)
     - error before trim (C)
     - jitter estimate (C rms)
   * - tt, 1.8 V
     - 0.083
     - 0.16
     - 0.16
     - 0.0009
   * - ss, 1.62 V, band 0.008 C (ss_hot)
     - 0.073
     - -0.32
     - 
     - 0.0007
   * - ss, 1.62 V, widest band 0.024 C (ss_cold)
     - 0.080
     - -0.32
     - 
     - 0.0007
   * - ff, 1.98 V
     - 0.096
     - 0.54
     - 
     - 0.0010
   * - ss, 1.8 V
     - 0.082
     - -0.09
     - 7.8
     - 0.0008
   * - ff, 1.8 V
     - 0.088
     - 0.42
     - -10.9
     - 0.0009

The fine step is widest at ff with 1.98 V across the lock band at 10 C, where the band's 0.024 C
adds to the rings' own step of about 0.072 C, and stays under the specification's 0.1 C there by
4 %. At tt the step across the band at 39 C, 0.083 C, is also the widest. Away from the band the
step is widest near 100 C, where the ratio is least steep, 0.087 C at ff with 1.98 V. The trimmed
error is the nonlinearity that the two-point line leaves, and the band adds at most its own width
to it. ss_hot and ss_cold run the same die, because the bench sets its own temperatures, and
differ only in the band that each corner takes. The model bench was not run at tt or ss with
1.98 V, where the sweep's step over 32 gives the rings' own fine step as 0.088 C and 0.089 C.

The eight mismatch samples at tt and 1.8 V give these trim codes and errors.

.. list-table::
   :header-rows: 1

   * - sample
     - trip code at 0 C
     - trip code at 100 C
     - widest fine step (C)
     - error after trim (C)
     - error before trim (C)
   * - 1
     - 2782
     - 4016
     - 0.082
     - 0.21
     - 5.8
   * - 2
     - 2826
     - 4061
     - 0.082
     - 0.19
     - 2.2
   * - 3
     - 2850
     - 4071
     - 0.082
     - 0.16
     - 1.1
   * - 4
     - 2903
     - 4148
     - 0.082
     - 0.14
     - -5.2
   * - 5
     - 2920
     - 4150
     - 0.083
     - 0.15
     - -5.7
   * - 6
     - 2907
     - 4139
     - 0.083
     - 0.18
     - -4.6
   * - 7
     - 2848
     - 4072
     - 0.083
     - 0.20
     - 1.0
   * - 8
     - 2676
     - 3902
     - 0.082
     - 0.25
     - 14.8

Every sample meets the specification's ±1.5 C after trim and the ±0.8 C stretch row. Before trim
the offset of the ratio spreads the error over -6 to +15 C, so a part is trimmed before its fine
mode is used. The trim takes out each die's offset and slope, and what is left is at most 0.25 C.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agree bench (``benches/agree.py``) holds the model against the whole circuit on the fast trip
code at each corner's own supply and temperature, with the supply correction on. It runs the
extracted core free-running, as the model bench does, at the corner's supply and at 1.8 V and the
corner's temperature. C0 is the count at 1.8 V averaged over the ring's phase, as a deck computes it
from the period it measures, g the typical gain at that temperature, and C the count at the
corner's supply as the control takes it, from the clk edge that enters RUN (1.34 ns before the
enables cross). The control's arithmetic then gives N' in half counts, and M* follows from the edge
at which t_d closes. The bench runs the whole circuit (tripsense_ctrl through d_cosim, the kit
buffers between logic and IP, the comparator and the extracted core) with the same C0 and g for
fast conversions with H = 0: first at the model's trip code m, then at m + 1 if the flag was set or
m - 1 if it was clear, and at m + 2 only after m + 1 was set. The difference of the transistors'
trip code from m is exact within one code, and a miss beyond prints -2 or 2. The figures are from
the sign-off run of this revision.

.. list-table::
   :header-rows: 1

   * - corner
     - model's M*, uncorrected
     - C and C0
     - N' (half counts)
     - model's M*, corrected
     - m
     - flags at m and m + 1
     - difference (codes)
     - latency (us)
   * - tt
     - 98.74
     - 260, 259.63
     - 416
     - 98.74
     - 98
     - 1, 0
     - 0
     - 4.43
   * - ss_hot
     - 115.94
     - 364, 287.75
     - 444
     - 123.74
     - 123
     - 1, 0
     - 0
     - 7.67
   * - ss_cold
     - 72.44
     - 503, 351.13
     - 484
     - 84.27
     - 84
     - 1, 0
     - 0
     - 7.24
   * - ff_cold
     - 100.28
     - 173, 213.44
     - 381
     - 91.85
     - 91
     - 1, 0
     - 0
     - 2.82

The trip deck measures each die's M* at 1.8 V before it steps the supply: 98.72 at tt, 124.93 at
ss_hot, 86.12 at ss_cold and 92.81 at ff_cold. The corrected codes lie within 1.9 codes of those,
because the typical gain stands in for each die's own.

Curves
------

.. figure:: plots/ratio.png

   Period ratio over temperature at three corners on the schematic view and the extracted core,
   each ring free-running on the latter, and at tt the residues after a linear fit, against the
   sensing period's own.

.. figure:: plots/frequency.png

   Both ring frequencies over temperature, extracted core.

.. figure:: plots/supply.png

   Trip offset against the 1.8 V trip over the supply range at tt, corrected and uncorrected,
   schematic view.

.. figure:: plots/trim.png

   Each mismatch sample's worst fine trip error over 0 to 100 C at tt and 1.8 V, before trim, after
   trim, and after trim with the supply correction on, model.

.. figure:: plots/latency.png

   Fast-mode latency from the start edge to a valid flag at each corner with the supply correction
   on, extracted core.

The plots are made by doc/plots.py from the logs of the sign-off run named above, the core's picture
from build/layout and the logic's from the flow's routed GDS in build/flow of that CI run.

Fine mode on transistors
------------------------

``make fine-run`` runs two fine conversions (mode 1, H = 0, correction off) of the whole circuit at
tt, 1.8 V and 25 C, outside CI: tripsense_ctrl through d_cosim, the kit buffers between logic and
IP, the comparator (schematic) and the extracted core. The model's fine trip code comes from its
own free-running run of the extracted core at 1.8 V and 25 C, as in the agree bench but with
N_FINE = 6656, which gives M* = 3040.92 and the trip code 3040. The two conversions are set two
codes below and two codes above that code, each in its own ngspice with the same 100 ps steps,
and run side by side.

.. list-table::
   :header-rows: 1

   * - set point
     - expected flag
     - flag
     - latency (us)
   * - 3038
     - set
     - set
     - 138.50
   * - 3042
     - clear
     - clear
     - 138.50

Both flags are right, so the transistors' fine trip code lies between 3038 and 3041. The latency is
6656 sensing periods of 20.78 ns plus 0.15 us of START, ARM and DONE. The figures are from ``signoff
sim studies/fine_run.toml fine_run --corner tt --samples 0 --out build/fine_run`` on the drawn core
before the redraw that separated the rings' tracks and before the reference stage load was cut, not
repeated since, with the model's repairs in place and the control before its supply correction and
before STOP held the bias for six cycles, which with C0 = 0 counts exactly as it does now. That run
took 63.6 minutes of wall time beside other runs, about 17 of them held while a CI run used the
machine.

Control logic, routed
---------------------

tripsense_ctrl goes through the kit's stock OpenROAD flow for sky130hd by ``flow/run.py``, with
every clock (clk, sense_clk, ref_clk) at 8 ns, a 5 % derate and the clock crossings declared at
their synchronisers (document Control logic, section Logic flow). The control forms the supply
correction once, in a burst of 33 clk cycles after the count, and keeps every register group and the
ring counters' upper bits behind the kit's integrated clock gate. The script times the routed logic
at the slow and fast Liberty, runs the routed netlist in Icarus on the kit's cell models beside the
RTL, and takes the energy of a corrected fast conversion at tt ring periods typed into its bench,
20.78 ns and 45.5 ns, those of an earlier drawn core (this core's are 20.41 ns and 43.02 ns at tt),
from OpenROAD's power report under that simulation's activity at the typical Liberty.
``flow/equivalence.py`` proves the synthesised netlist equal to the RTL with eqy. The figures are
from the sign-off run of this revision (routed and synthesised netlist).

.. list-table::
   :header-rows: 1

   * - figure
     - slow (ss, 1.60 V, 100 C)
     - fast (ff, 1.95 V, -40 C)
     - limit
   * - setup slack (ns)
     - 0.299
     - 3.302
     - 0 or more
   * - hold slack (ns)
     - 0.425
     - 0.111
     - 0 or more

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - router violations
     - 0
     - 0
   * - die area
     - 36 920 um2
     -
   * - cell area with taps
     - 27 135 um2, missed, pending after three attempts
     - 20 000 um2
   * - energy per corrected fast conversion at tt
     - 1.83 nJ
     - 2 nJ
   * - of it, clock tree, rest, settings with state
     - 0.80 nJ, 0.38 nJ, 0.03 nJ
     -
   * - of it, synchronisers, count, burst
     - 0.16 nJ, 0.09 nJ, 0.17 nJ
     -
   * - of it, sense and reference counters
     - 0.15 nJ, 0.06 nJ
     -
   * - idle power with clk running
     - 110 uW
     -
   * - clock gates in the clk, sense_clk and ref_clk trees
     - 8, 2, 4
     -
   * - synthesised netlist against RTL, unproven outputs
     - 0, 70 of 70 partitions proven
     - 0
   * - reset test on the routed netlist, unknown outputs after 3.5 ns
     - 0
     - 0
   * - fast conversions, correction off and on, routed netlist against RTL
     - same flag, done cycle and ref_count
     -

.. figure:: plots/logic_layout.png

   The routed control logic of revision f9ab33f, metals 1 to 5 only, 192.1 um by 192.1 um,
   against the drawn core's 237.5 um by 51.8 um.

A fast conversion at tt therefore takes 0.93 nJ in the analog blocks and the comparator and 1.83
nJ in the logic, 2.8 nJ in all. The clk root, which runs through the whole conversion, takes most
of the clock tree's share, and with clk running and no conversion the logic draws 110 uW, so a
host that stops clk while busy is low saves that. The cells stay 36 % above their budget, because
the correction must give the model's integers bit for bit (design note "Lean control over its
cell budget"). Until that revision the logic took 20.0 nJ, a figure read with its clock pins at
the SDC clocks' rates, and 62 377 um2 of cells (design note "Logic energy and area").

Design review
-------------

The plan was reviewed before design work and again after the first cut, the supply correction, the
drawn core, the model and the plan of the second release, each time by reviewers who had no part in
what they read, working by reading and arithmetic on the requirements, the plan and the recorded
runs. The document Design review lists the 46 findings (15 high, 24 medium, 7 low) with the failing
case, the fix and the bench or row that covers it, among them DR40, a fault of the model's
resolution figure found after the release check, and DR41, the fast step at ss with 1.98 V found
after the redraw. Each built part has its fix in the design, and DR37 and DR38 are planned with the
under-temperature window, which is not built yet.

Open items
----------

``signoff/pending`` lists the lean control's cell budget, missed after three recorded attempts
(27 135 um2 against 20 000 um2 in the CI run of revision f9ab33f, design note "Lean control over its
cell budget"), the CI time of 55 min 4 s in a clean-clone CI run of that revision against its aim of
30 minutes (design note "CI time over its aim"), and the parts of the second release not built yet:
the under-temperature window, the drawn comparator and the integration views. The release check last
ran on revision fb1813b, before the fine step took the lock band, before the core was redrawn and
before its reference stage load was cut, and has not been run on this revision.
