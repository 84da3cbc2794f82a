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

Figures below come from the sign-off run of this revision on 2026-12-23 (``signoff run
signoff/tripsense.toml``, signoff 1.6c) unless another run is named. Rows that the specification
sets on transistors or on the extracted layout are simulated on the drawn tripsense_core,
extracted with capacitance only, and so are the core, trip and sweep benches' other figures. The
ratio nonlinearity, the supply shift, the characterisation and the diode overdrives are simulated
on the schematic view, with junction areas and the wire loads taken from the drawn core. The
comparator is schematic. The model's figures are named as such, with their parameters from the
extracted core.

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

Operation
---------

A fast conversion lasts N_FAST·Td plus 18 to 19 clk cycles from the accepted start edge to done.
The bias is on only from ARM to STOP, and in idle the bias and both rings draw leakage alone.
tc_bias in power-down opens P3's diode link with a transmission gate, turns the mirror switch Ns2
off and pulls vbp to vss and vbn to vdd, so the stopped reference ring holds its rest state on full
rails. The gate's pfet and the other pfets that hold the whole supply are 0.35 um long, because
the minimum-length pfet_01v8 leaks about 0.1 uA per um at ff and 100 C (design note "Idle current
at fast and hot"). A reset in mid-conversion drops every enable at once and leaves the same rest
state, so the next conversion starts cleanly.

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
   * - start to valid flag, fast mode (us), extracted
     - 4.48
     - 7.28
     - 6.32
     - 3.08
     - 8, stretch 4
   * - conversion energy, analog and comparator (nJ), extracted
     - 0.94
     - 0.87
     - 0.70
     - 1.11
     - 2 at tt
   * - fast set-point step (C per code), extracted
     - 2.68
     - 2.39
     - 2.39
     - 2.80
     - 1 to 3
   * - ratio nonlinearity after a linear fit (C), schematic
     - 0.07
     - 0.18
     - 
     - 0.26
     - 0.5
   * - ratio nonlinearity after a linear fit (C), extracted
     - 0.10
     - 0.11
     - 
     - 0.39
     - reported
   * - trip shift over 1.62 to 1.98 V (C), 0 C and 100 C, schematic
     - 53.5, 35.1
     - 
     - 
     - 
     - 3 (unmet)
   * - sensing ring frequency, 0 C and 100 C (MHz), extracted
     - 50.8, 41.9
     - 33.8, 29.2
     - 
     - 71.3, 56.9
     - 125
   * - reference ring frequency, 0 C and 100 C (MHz), extracted
     - 20.9, 24.8
     - 11.5, 15.6
     - 
     - 33.3, 36.3
     - 125
   * - first period against the steady one, reference ring (%), extracted
     - -0.01
     - 0.07
     - 2.06
     - 0.01
     - ±10
   * - settled idle current, 0 C and 100 C (nA), extracted
     - 0.21, 14.9
     - 0.18, 2.7
     - 
     - 0.61, 78.6
     - 100
   * - bias settling in ARM, of 96 ns (ns), extracted
     - 72.6
     - 84.9
     - 81.6
     - 59.0
     - 
   * - bias current in operation (uA), extracted
     - 30.9
     - 21.8
     - 15.6
     - 47.5
     - 
   * - largest period ratio over 0 to 100 C, extracted
     - 0.59
     - 0.53
     - 
     - 0.64
     - 0.9
   * - comparator aperture (ps), schematic
     - 17.1
     - 28.8
     - 29.5
     - 9.3
     - 100

Rows that sweep temperature (step, nonlinearity, ratio) set their own temperatures, so ss_cold gives
the same sweep as ss_hot, and the core bench's rows at 0 C and 100 C put the slow process in the
ss_hot column. The sensing ring's first period is within 0.04 % of its steady one at every corner.
At every corner the trip bench resets the control 2 us into a measuring conversion, and neither
done nor t_d rises after the reset, nor does a ring clock from 100 ns after it until the next RUN.
In the three conversions that follow, the flag is right each time, exactly one t_d edge rises per
conversion and no ring edge reaches a counter between start and RUN. Idle current is taken 5.1 to
5.5 us after the power-down that ends a conversion. Bias settling is the time from bias_en to the
last moment that vbp or vbn is more than 5 mV from its value at RUN.

Characterisation
----------------

The character bench runs the core's schematic view at 0, 25, 50, 75 and 100 C and at 1.62, 1.8 and
1.98 V. The process of each column is that of the corner, and ss_cold repeats ss_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sensing ring at 25 C, 1.8 V (MHz)
     - 47.9
     - 38.7
     - 58.3
   * - reference ring at 25 C, 1.8 V (MHz)
     - 22.4
     - 17.5
     - 28.5
   * - sensing period TC at 50 C (%/C)
     - 0.188
     - 0.167
     - 0.205
   * - reference period TC at 50 C (%/C)
     - -0.166
     - -0.199
     - -0.143
   * - sensing dlnT/dVDD at 0 C and 100 C (1/V)
     - -0.87, -0.77
     - -0.91, -0.79
     - -0.85, -0.75
   * - reference dlnT/dVDD at 0 C and 100 C (1/V)
     - -1.52, -1.07
     - -1.74, -1.18
     - -1.35, -0.98
   * - sensing curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - -2.85, -2.89, -2.74
     - -2.46, -2.56, -2.43
     - -3.08, -3.10, -2.96
   * - reference curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - 6.36, 3.22, 1.49
     - 8.86, 4.28, 1.89
     - 4.72, 2.47, 1.17
   * - R at 0 C and 100 C
     - 0.423, 0.604
     - 0.408, 0.589
     - 0.443, 0.627
   * - ratio slope s (%/C)
     - 0.351
     - 0.363
     - 0.345

The ratio is linear when the curvature of ln R equals -s²/2, about -6 ppm/C2. At 1.8 V the
difference of the two rings' curvatures is -6.1 ppm/C2 at tt, so the compensation is centred. It
moves to -9.2 ppm/C2 at 1.62 V and -4.2 ppm/C2 at 1.98 V, because the stack's overdrive changes with
the supply. The sweep, run at each process corner with that corner's supply, leaves 0.18 C of
nonlinearity at ss_hot and 0.26 C at ff_cold on the schematic view, and 0.11 C and 0.39 C on the
extracted core.

The supply laws do not match. The reference ring's dlnT/dVDD is 0.64 /V steeper than the sensing
ring's at 0 C and 0.30 /V steeper at 100 C (tt), and that difference, not the curvature, is what
moves the trip by 53.5 C over the supply range. The design note "Trip shift with supply" records the three
attempts made against it.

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

Budgets at each corner's own supply
-----------------------------------

The sweep runs 0 to 100 C at each process corner with that corner's own supply. The plan budgets
dR/dT between 1/(2.6·N) = 0.00185 /C and 1/(1.5·N) = 0.00321 /C at N = 208, which is a fast step
of 1.5 to 2.6 C, and R below 0.9 everywhere. The figures are from the extracted core.

.. list-table::
   :header-rows: 1

   * - process and supply
     - dR/dT (1/C)
     - lowest R
     - highest R
     - fast step (C per code)
   * - tt, 1.8 V
     - 0.00179
     - 0.412
     - 0.591
     - 2.68
   * - ss, 1.62 V
     - 0.00201
     - 0.333
     - 0.534
     - 2.39
   * - ff, 1.98 V
     - 0.00171
     - 0.467
     - 0.638
     - 2.80

R stays below 0.9 at every corner, but the drawn core's wiring slows the reference ring more than
the sensing ring, so dR/dT at tt and ff falls under the budget's lower bound and the fast step at
ff keeps 7 % of margin to the specification's 3 C, against the fifth that the plan allowed. On the
schematic view with the former 2 fF wire estimates the steps were 2.04 to 2.36 C. Inside the range
the extracted ratio passes 1/2 at about 49 C at tt and 20 C at ff, and 3/5 at about 78 C at ff.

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

.. list-table::
   :header-rows: 1

   * - corner
     - fraction
     - crossing (C)
     - ratio off the line at -0.5, -0.25, +0.25, +0.5 C (ppm)
     - band held (C)
   * - tt
     - 1/2
     - 49.4
     - 79, 733, -1009, -122
     - 0.5
   * - ff_cold
     - 1/2
     - 19.8
     - 139, 774, -868, -275
     - 0.5
   * - ff_cold
     - 3/5
     - 78.2
     - 7, 31, -87, -19
     - 0
   * - ss_hot
     - 1/2
     - 83.4
     - 98, 263, -330, -84
     - 0

At tt and ff_cold the two steps next to the 1/2 crossing stop slipping, so the code holds still over
about 0.5 C there, a fifth of a fast step and about six fine codes. A run at ff_cold with 1 mohm in
each rail (``signoff sim benches/lock_run.toml lock_run --corner ff_cold --at rail_ohm=0.001``)
holds the same 0.5 C at 19.5 C, so the pull comes through the core's own wiring, the remaining
couplings of under 0.6 fF between the rings and the bias lines, and not through the rails. At
ss_hot no step holds. The steps 0.25 C below and above 83.4 C slip 1.8 and 2.3 beats of the three
planned, which puts the pull-in band at about 0.36 C, narrower than the steps' spacing across the
crossing. On the extracted core 3/5 passes inside the range only at ff_cold, and 2/3 and 3/4 at no
corner.

The tt and ff_cold rows come from a run that took 46 minutes of wall time beside other runs
(build/lock_run of this revision). Every coarse step of that run held ten edges in 1000 ns, or it
would have stopped as ss_hot did, so the resized coarse window leaves its coarse runs and fine steps
as they were, and those corners were not run again. The ss_hot row comes from ``signoff sim
benches/lock_run.toml lock_run --corner ss_hot -j 1 --samples 0 --out build/lock_run_ss_hot``, which
took 37 minutes beside other runs and whose coarse window came to 1620 ns at -10 C. The band at 1/2
is open in ``signoff/pending``.

Fall starvers of the reference ring
-----------------------------------

Every reference stage pulls down through an NMOS starver (nfet_01v8_lvt, W 22.19 um, L 1.78 um, four
fingers, gate on vbn) with 3.7 times the W/L of N1, the diode it copies. The rise starvers have 1.03
times the W/L of P3. ``make starver-share`` (``signoff sim benches/starver.toml starver --corner
tt,ss_hot,ff_cold -j 1 --samples 0 --out build/starver_share``) measures how much of the fall the
starvers set, on the core's schematic view at 0 C and 100 C with each corner's process and supply.
The bench runs the ring as designed and again with a copy of ref_osc in which only the starvers'
gate is moved from vbn to vdd. The falling half of the period is the sum of the seven stages' delays
from input rise to output fall at mid-supply, and the starvers' share is the part of it that the
lifted gate removes. The peak drain voltage is that of stage 4's starver after settling, against the
saturation voltage that the model gives it.

.. list-table::
   :header-rows: 1

   * - process and supply
     - falling half, 0 C and 100 C (ns)
     - rising half (ns)
     - falling half, gate on vdd (ns)
     - starvers' share of the fall (%)
     - peak drain voltage against saturation voltage (mV)
   * - tt, 1.8 V
     - 12.1, 12.0
     - 34.7, 27.6
     - 10.0, 10.1
     - 17.5, 16.0
     - 104 of 139, 112 of 203
   * - ss, 1.62 V
     - 23.2, 20.2
     - 63.5, 42.5
     - 19.4, 17.3
     - 16.6, 14.2
     - 102 of 105, 101 of 164
   * - ff, 1.98 V
     - 7.16, 7.67
     - 22.4, 19.4
     - 5.74, 6.28
     - 19.8, 18.2
     - 112 of 173, 125 of 241

The starvers set 14 to 20 % of the fall, and so about 5 % of the period, because the fall is only a
quarter to a third of it. Their drain stays below the saturation voltage at every point (within
3 mV at ss and 0 C), so they work as resistors in triode and not as current sources. The rising
half moves by 0.3 ns or less when they are lifted. The label in ref_osc says so.

The same bench runs a narrowed copy whose starvers have 1.03 times the W/L of N1, as the rise
starvers have of P3 (W 6.23 um, L 1.78 um, one finger). Measured against the same copy with its gate
on vdd, those starvers set 48 to 58 % of the fall, and their drain rises to 439 to 563 mV, well into
saturation. The falling half grows 1.8 to 2.2 times and the reference period by 29 to 33 %. That
resize is left for a later change. The curvature of the reference period was set at tt, ss 1.62 V
and ff 1.98 V through the starved share (design review, row DR3), and the supply law follows the
same share, so both would have to be set again. The longer reference period also lowers R, and with
it dR/dT, by about a quarter, which by arithmetic from these periods would raise the fast step from
2.39 to 2.80 C to about 3.0 to 3.8 C against the specification's 3 C, unless N_FAST or the stage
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
at the opposite extreme from the transistors. The figures are from that run of this revision on
2026-12-23.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 1.62 V, 100 C, R and C high
     - ss, 1.62 V, 0 C, R and C low
     - limit
   * - sensing ring (MHz)
     - 37.2
     - 39.6
     - 125
   * - reference ring (MHz)
     - 19.9
     - 14.3
     - 125
   * - first period against the steady one, sensing and reference (%)
     - -0.03, 0.06
     - -0.003, 0.003
     - ±10
   * - settled idle current (nA)
     - 71.4
     - 0.19
     - 100
   * - bias current (uA)
     - 28.9
     - 17.4
     - 
   * - bias settling in ARM (ns)
     - 82.0
     - 79.2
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

The sweep and the comparator bench run eight fixed-seed mismatch samples at tt. Eight is the
sample count of the specification's fine trip error row, so the model sees as many dies as the
sweep, and since every sample must hold, eight passing samples leave less than a 10 % chance that
a quarter or more of dies would fail (0.75 to the eighth power is 0.10). The eight sweeps, each on both
views, cost about 36 CPU minutes. ``make mismatch`` prints the table below, and CI prints it after the
sign-off run.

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
     - 0.4438
     - 0.4797
     - 0.5157
     - 0.5516
     - 0.5877
     - 0.6237
     - 0.033
     - 2.683
   * - 2
     - 0.4447
     - 0.4808
     - 0.5169
     - 0.5531
     - 0.5893
     - 0.6255
     - 0.051
     - 2.694
   * - 3
     - 0.3957
     - 0.4316
     - 0.4677
     - 0.5038
     - 0.5401
     - 0.5765
     - 0.107
     - 2.652
   * - 4
     - 0.4143
     - 0.4496
     - 0.4851
     - 0.5206
     - 0.5563
     - 0.5920
     - 0.082
     - 2.652
   * - 5
     - 0.4271
     - 0.4632
     - 0.4993
     - 0.5355
     - 0.5718
     - 0.6081
     - 0.059
     - 2.688
   * - 6
     - 0.4329
     - 0.4687
     - 0.5046
     - 0.5406
     - 0.5766
     - 0.6127
     - 0.060
     - 2.663
   * - 7
     - 0.4128
     - 0.4483
     - 0.4839
     - 0.5196
     - 0.5554
     - 0.5912
     - 0.089
     - 2.697
   * - 8
     - 0.3928
     - 0.4287
     - 0.4647
     - 0.5008
     - 0.5370
     - 0.5734
     - 0.114
     - 2.664
   * - sigma
     - 0.0200
     - 0.0201
     - 0.0202
     - 0.0202
     - 0.0202
     - 0.0201
     - 0.028
     - 0.018

Every sample holds the nonlinearity and step rows. The ratios and the nonlinearity are from the
schematic view and the step from the extracted core, which the sweep runs for each sample with
the same mismatch draw. The offset of R spreads by 4.8 % of its mean, about 13 C of trip before
trim, while the step spreads by 0.7 %. One P1, N1 and P3 stack sets the current of all fourteen
starving devices, so its mismatch is common to every stage and does not average over the ring.
The two-point trim at 0 C and 100 C takes out offset and slope, and what is left is the
nonlinearity above. The comparator's decision point lies 13.0 to 19.6 ps from the t_d edge over
the eight samples (17.1 ps without mismatch).

Layout
------

tripsense_core is drawn by ``layout/tripsense_core.tcl`` in Magic with the kit's device
generators, and ``make layout`` writes it to build/layout. Each device's W, L and fingers are read
from the xschem netlists of sense_osc, ref_osc and tc_bias, so a resize redraws with no edit to the
script. The seven sensing stages (A) and seven reference stages (B) alternate ABBA on one row of
slots with the bias in a wider slot at the centre and a dummy slot at each end:

``D A1 B1 B7 A7 A2 B2 B6 X A6 A3 B3 B5 A5 A4 B4 D``

Each ring is folded over its seven places (1, 7, 2, 6, 3, 5, 4), so no ring hop spans more than five
slots and the loop closes beside its first stage. In every slot the n-channel devices sit on the
vss rail at the bottom, the p-channel devices hang from the vdd rail in an n-well with its own
n-tap ring, and the stage's MIM capacitor lies above them in the same order. A p-tap guard ring,
carrying vss, surrounds the whole row. Between the two device bands runs a channel of metal3 tracks:
vbn at the bottom by the n-channel gates, the sensing ring's nodes, the reference ring's nodes,
the bias's own nets and vbp at the top by the p-channel gates, with a vss track between each group
(design note "Ring nodes beside the bias lines"). The dummies are a pull-down, a pull-up and a
sensing MIM with every terminal on its rail.

.. figure:: plots/layout.png

   The drawn core, 237.5 um by 42.7 um.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 237.5 um by 42.7 um, 10195 um2 with the port stubs
   * - slot pitch, bias slot
     - 12.9 um, 27.1 um
   * - centroids of the two rings
     - 2.0 um apart along the row, because the bias slot is wider than a stage slot
   * - wiring capacitance, all nets
     - 682 fF
   * - wiring on a ring node
     - 17 to 29 fF
   * - wiring on vbn and vbp
     - 83 fF and 49 fF
   * - largest coupling of a ring node to vbp or vbn
     - 0.56 fF
   * - largest coupling between the two rings' nodes
     - 0.40 fF
   * - vdd and vss rails
     - metal1, 2 um wide, about 15 ohm end to end

Area and wiring capacitance come from ``signoff run signoff/tripsense_core.toml`` of this
revision, which also passes the kit's KLayout deck and Magic's rules with no error and matches the
layout to the schematic in LVS. The per-net figures are read from the extracted netlist of
``signoff extract`` (capacitance only). The ports sense_en, ref_en, bias_en, sense_out and ref_out
are metal3 stubs at the left edge, vdd is on the vdd rail and vss on the guard ring, all in metal
and labelled in the top cell, and vbp, vbn, p1_drain and n1_source carry labels for probing.

The schematic view of tripsense_core takes its wire loads from this extraction through
``layout/wire_loads.py`` (``make wire-loads``), with each net's wiring, coupling included, put to
vss. The first drawn core showed that the former estimate of 2 fF a ring node was a tenth of the
drawn wiring (design note "Wire loads of the drawn core").

Choice of N_FAST
----------------

The fast step is 1/(N·dR/dT). N_FAST = 208 was chosen on the schematic with the former 2 fF wire
estimates, where dR/dT was 0.00211 /C at tt, 0.00235 /C at ss and 0.00204 /C at ff, which gave 2.04
to 2.36 C per code and 5.99 us at ss_hot, leaving about a fifth of either limit for the extracted
core and mismatch. On the extracted core dR/dT is 0.00179, 0.00201 and 0.00171 /C, so the step is
2.39 to 2.80 C and the latency 7.28 us at ss_hot. Both still hold, with 7 % and 9 % of margin, and
no N meets both with more, because a 3 C step at ff needs N of at least 195 and 8 us at ss_hot
allows N up to about 228. At tt the latency is 4.48 us, outside the 4 us stretch row. The fine mode
counts 32·N_FAST = 6656 periods, which makes its step 0.075 to 0.088 C per code (sweep step over
32).

Model
-----

The model (Python package ``model``) predicts the fine-mode step, the trip error after the host's
two-point trim and the fast trip code from simulations of the drawn core, and the model bench
(``benches/model_bench.py``) runs it at each corner and on each mismatch sample. Every figure in
this section is from the model, with its parameters taken from the extracted core.

The bench runs the extracted tripsense_core with its ring clock buffers and counter loads at 0, 20,
40, 60, 80 and 100 C in one ngspice session, 1.3 us each, with both rings enabled together as in
RUN. A straight line through each ring's rising clock edges from the third on gives its period
and offset, so that the k-th edge after the enable lies at a + k·T. The counters close t_d on the
N-th sensing edge and t_a on the M-th reference edge, so the flag is set for every code M below

   M* = N·Td/Tc + (a_sense - a_ref)/Tc

and the trip code, the highest code whose flag is set, is the integer just below M*. The ratio
Td/Tc, the reference period and the offset term are each read through a cubic that passes all six
simulated points (not-a-knot ends, straight on outside 0 to 100 C), never through a fit that would
smooth out each die's own bow. Where the ratio passes 1/2 it is held at 1/2 over 0.5 C, the band
that the lock run found at tt and ff_cold. The fine step is 1/(N_FINE·dM*/dT) with
N_FINE = 6656, taken as the widest step over 0 to 100 C outside that band.

Jitter estimate
~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the jitter is an estimate. A second deck opens each
ring at its third node with a voltage source, finds the switching threshold of stage 4 by a DC
sweep (the input at which its output equals its input), holds the input there and integrates
stage 4's output noise from 10 kHz to 10 GHz with .noise. That noise, divided by the slope of the
same node through the same threshold in the transient runs (rising and falling edges, their
squares averaged), is the rms time error of one edge. A period has 14 edges and independent edges
add in power, so t_d carries the edge error times the square root of 14·N and t_a that of the
reference ring times the square root of 14·M. Their sum in power over Tc is the rms error of one
conversion in codes, and divided by dM*/dT it is in C. Flicker noise below 10 kHz and the
correlation of flicker noise between edges are left out.

Trim
~~~~

The host trims each part at 0 C and 100 C at 1.8 V. At each point it finds the fine trip code by
bisection over the 16-bit code, one fine conversion a step, each conversion with its own jitter
draw from a generator with a fixed seed. The search ends on the highest set code, half a code
under M* on average, so the trim line passes through each trip code plus one half. For a set
temperature T the host takes the line's code at T. The error at T is the temperature at which the
die's M* (less one more jitter draw) rises through that code, less T, taken on a 1 C grid over
0 to 100 C, and each die's figure is the error farthest from zero with its sign. The error before
trim takes the typical die's line instead (tt without mismatch, 2743.5 + 11.92·T codes, typed into
the model from the tt run of the bench) and is taken at 1.8 V only. The host rounds the line's
code to a whole code, which adds up to half a fine step (at most 0.05 C) to the error and is
not included.

Results
~~~~~~~

The fine step and the trimmed error are taken at each corner's own supply for the resolution row
and at 1.8 V for the error rows, where the trim is made. ss_cold gives the ss_hot figures, since
the bench sets its own temperatures. The rows at each corner's own supply and the mismatch samples
below come from the sign-off run of this revision. The error rows take their samples at tt alone,
so the ss and ff rows at 1.8 V come from ``signoff sim signoff/tripsense.toml model --corner
ss_hot,ff_cold --at vdd=1.8 --samples 0 --out build/model_work/corners_1v8`` of this revision.

.. list-table::
   :header-rows: 1

   * - process and supply
     - widest fine step (C per code)
     - error after trim (C)
     - error before trim (C)
     - jitter estimate (C rms)
   * - tt, 1.8 V
     - 0.085
     - 0.18
     - 0.18
     - 0.015
   * - ss, 1.62 V
     - 0.076
     - -0.25
     - 
     - 0.013
   * - ff, 1.98 V
     - 0.095
     - 0.64
     - 
     - 0.013
   * - ss, 1.8 V
     - 0.086
     - -0.18
     - 9.2
     - 0.016
   * - ff, 1.8 V
     - 0.083
     - 0.46
     - -12.8
     - 0.020

The fine step is widest at ff with 1.98 V near 100 C, where the ratio is least steep, and stays
under the specification's 0.1 C there by 5 %. The trimmed error is the nonlinearity that the
two-point line leaves, plus up to a quarter of a degree in the lock band around the ratio of 1/2
and the jitter draws. The jitter estimate is about a fifth of a fine step, and it reaches the
plan's 0.02 C only at ff with 1.8 V.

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
     - 2622
     - 3815
     - 0.085
     - 0.46
     - 10.5
   * - 2
     - 2623
     - 3812
     - 0.086
     - 0.49
     - 10.7
   * - 3
     - 2843
     - 4049
     - 0.083
     - 0.14
     - -9.4
   * - 4
     - 2573
     - 3780
     - 0.084
     - 0.28
     - 14.2
   * - 5
     - 2641
     - 3831
     - 0.085
     - 0.35
     - 9.0
   * - 6
     - 2818
     - 4019
     - 0.085
     - 0.19
     - -7.0
   * - 7
     - 2758
     - 3943
     - 0.085
     - 0.20
     - -1.2
   * - 8
     - 2999
     - 4201
     - 0.084
     - 0.10
     - -22.1

Every sample meets the specification's ±1.5 C after trim and the ±0.8 C stretch row. Before trim
the offset of the ratio spreads the error over -22 to +14 C, so a part is trimmed before its
fine mode is used. The trim takes out each die's offset and slope, and what is left is
at most 0.49 C.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agree bench (``benches/agree.py``) holds the model against the whole circuit on the fast trip
code at each corner's own supply and temperature. It runs the extracted core at that corner
alone, takes the model's M* and its trip code m from those edges, and then runs the whole circuit
(tripsense_ctrl through d_cosim, the kit buffers between logic and IP, the comparator and the
extracted core) for fast conversions with H = 0: first at m, then at m + 1 if the flag was set or
m - 1 if it was clear, and at m + 2 only after m + 1 was set. The difference of the transistors'
trip code from m is exact within one code, and a miss beyond prints -2 or 2. These conversions run
without supply correction. The figures are from the sign-off run of this revision.

.. list-table::
   :header-rows: 1

   * - corner
     - model's M*
     - m
     - flags at m and m + 1
     - difference (codes)
     - latency (us)
   * - tt
     - 95.03
     - 95
     - 1, 0
     - 0
     - 4.48
   * - ss_hot
     - 110.98
     - 110
     - 1, 0
     - 0
     - 7.28
   * - ss_cold
     - 69.26
     - 69
     - 1, 0
     - 0
     - 6.32
   * - ff_cold
     - 97.15
     - 97
     - 1, 0
     - 0
     - 3.08

At tt the model's M* lies 0.03 codes above a whole code, so that corner decides the code by a
small margin. The trip deck's measuring conversion takes 95.034 from the whole circuit's own ring
periods, 0.007 codes from the model.

Curves
------

.. figure:: plots/ratio.png

   Period ratio over temperature at three corners on the schematic view and the extracted core,
   and at tt the residues after a linear fit, against the sensing period's own.

.. figure:: plots/frequency.png

   Both ring frequencies over temperature, extracted core.

.. figure:: plots/supply.png

   Trip offset against the 1.8 V trip over the supply range at tt, schematic view.

The plots are made by doc/plots.py from the logs of the sign-off run named above, and the layout
picture from build/layout.

Fine mode on transistors
------------------------

``make fine-run`` runs two fine conversions (mode 1, H = 0) of the whole circuit at tt, 1.8 V and
25 C, outside CI: tripsense_ctrl through d_cosim, the kit buffers between logic and IP, the
comparator (schematic) and the extracted core. The model's fine trip code comes from its own run
of the extracted core at 1.8 V and 25 C, as in the agree bench but with N_FINE = 6656, which gives
M* = 3039.85 and the trip code 3039. The two conversions are set two codes below and two codes
above that code, each in its own ngspice with a 50 ps maximum step, and run side by side.

.. list-table::
   :header-rows: 1

   * - set point
     - expected flag
     - flag
     - latency (us)
   * - 3037
     - set
     - set
     - 138.47
   * - 3041
     - clear
     - clear
     - 138.47

Both flags are right, so the transistors' fine trip code lies between 3037 and 3040. The latency
is 6656 sensing periods of 20.78 ns plus 0.15 us of START, ARM and DONE, against the 100 us that
the plan estimated at tt before the core was drawn. The figures are from
``signoff sim benches/fine_run.toml fine_run --corner tt --samples 0 --out build/fine_run`` of this
revision, which took 103.5 minutes of wall time beside other runs (0.5 minutes for the core run,
the rest for the two conversions).

Open items
----------

The supply row is unmet until the supply correction in the control is built. The rings hold each
other over about 0.5 C where the ratio passes 1/2 at tt and ff_cold, which the model carries as a
band of the ratio. The logic flow is not built yet. Each open item is listed with its figure or reason in ``signoff/pending``.
