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
signoff/tripsense.toml``, signoff 1.6c) on the schematic, with junction areas and estimated wire
loads, unless another run is named. No figure is from an extracted layout or from the model, since
neither is built yet.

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

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - start to valid flag, fast mode (us)
     - 3.66
     - 5.99
     - 5.20
     - 2.50
     - 8, stretch 4
   * - conversion energy, analog and comparator (nJ)
     - 0.76
     - 0.71
     - 0.57
     - 0.88
     - 2 at tt
   * - fast set-point step (C per code)
     - 2.28
     - 2.04
     - 2.04
     - 2.36
     - 1 to 3
   * - ratio nonlinearity after a linear fit (C)
     - 0.02
     - 0.23
     -
     - 0.27
     - 0.5
   * - trip shift over 1.62 to 1.98 V (C), 0 C and 100 C
     - 53.5, 35.1
     -
     -
     -
     - 3 (unmet)
   * - sensing ring frequency, 0 C and 100 C (MHz)
     - 62.8, 51.8
     - 41.3, 35.6
     -
     - 89.1, 71.3
     - 125
   * - reference ring frequency, 0 C and 100 C (MHz)
     - 31.5, 36.9
     - 16.6, 22.8
     -
     - 51.1, 55.4
     - 125
   * - first period against the steady one, reference ring (%)
     - -0.17
     - -0.21
     - -0.06
     - -0.32
     - ±10
   * - settled idle current, 0 C and 100 C (nA)
     - 0.18, 14.8
     - 0.16, 2.7
     -
     - 0.58, 78.6
     - 100
   * - bias settling in ARM, of 96 ns (ns)
     - 71.4
     - 84.1
     - 80.5
     - 58.1
     -
   * - bias current in operation (uA)
     - 30.7
     - 21.7
     - 15.5
     - 47.2
     -
   * - largest period ratio over 0 to 100 C
     - 0.71
     - 0.64
     -
     - 0.78
     - 0.9
   * - comparator aperture (ps)
     - 17.1
     - 28.8
     - 29.5
     - 9.3
     - 100

Rows that sweep temperature (step, nonlinearity, ratio) set their own temperatures, so ss_cold gives
the same sweep as ss_hot, and the core bench's rows at 0 C and 100 C put the slow process in the
ss_hot column. The sensing ring's first period is within 0.003 % of its steady one at every corner.
At every corner the trip bench resets the control 1.6 us into a measuring conversion, and neither
done nor t_d rises after the reset, nor does a ring clock from 100 ns after it until the next RUN.
In the three conversions that follow, the flag is right each time, exactly one t_d edge rises per
conversion and no ring edge reaches a counter between start and RUN. Idle current is taken 5.1 to
5.5 us after the power-down that ends a conversion. Bias settling is the time from bias_en to the
last moment that vbp or vbn is more than 5 mV from its value at RUN.

Characterisation
----------------

The character bench runs the core at 0, 25, 50, 75 and 100 C and at 1.62, 1.8 and 1.98 V. The
process of each column is that of the corner, and ss_cold repeats ss_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sensing ring at 25 C, 1.8 V (MHz)
     - 59.5
     - 47.3
     - 73.7
   * - reference ring at 25 C, 1.8 V (MHz)
     - 33.0
     - 25.1
     - 43.0
   * - sensing period TC at 50 C (%/C)
     - 0.193
     - 0.171
     - 0.210
   * - reference period TC at 50 C (%/C)
     - -0.158
     - -0.191
     - -0.134
   * - sensing dlnT/dVDD at 0 C and 100 C (1/V)
     - -0.86, -0.76
     - -0.90, -0.79
     - -0.83, -0.74
   * - reference dlnT/dVDD at 0 C and 100 C (1/V)
     - -1.50, -1.05
     - -1.72, -1.16
     - -1.33, -0.97
   * - sensing curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - -2.86, -2.90, -2.75
     - -2.47, -2.57, -2.43
     - -3.11, -3.12, -2.98
   * - reference curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - 6.29, 3.19, 1.47
     - 8.76, 4.24, 1.89
     - 4.62, 2.37, 1.07
   * - R at 0 C and 100 C
     - 0.502, 0.713
     - 0.479, 0.688
     - 0.530, 0.748
   * - ratio slope s (%/C)
     - 0.347
     - 0.359
     - 0.342

The ratio is linear when the curvature of ln R equals -s²/2, about -6 ppm/C2. At 1.8 V the
difference of the two rings' curvatures is -6.1 ppm/C2 at tt, so the compensation is centred. It
moves to -9.2 ppm/C2 at 1.62 V and -4.2 ppm/C2 at 1.98 V, because the stack's overdrive changes with
the supply. The sweep, run at each process corner with that corner's supply, leaves 0.23 C of
nonlinearity at ss_hot and 0.27 C at ff_cold.

The supply laws do not match. The reference ring's dlnT/dVDD is 0.64 /V steeper than the sensing
ring's at 0 C and 0.29 /V steeper at 100 C (tt), and that difference, not the curvature, is what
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
     - 109
     - 203
   * - P3 (mV)
     - 332
     - 233
     - 438

The lowest value of each is at 0 C. Every diode stays in strong inversion at ss and 0 C with
1.62 V, which is the headroom case of the low-threshold stack.

Budgets at each corner's own supply
-----------------------------------

The sweep runs 0 to 100 C at each process corner with that corner's own supply. The plan budgets
dR/dT between 1/(2.6·N) = 0.00185 /C and 1/(1.5·N) = 0.00321 /C at N = 208, which is a fast step
of 1.5 to 2.6 C, and R below 0.9 everywhere.

.. list-table::
   :header-rows: 1

   * - process and supply
     - dR/dT (1/C)
     - lowest R
     - highest R
     - fast step (C per code)
   * - tt, 1.8 V
     - 0.00211
     - 0.502
     - 0.713
     - 2.28
   * - ss, 1.62 V
     - 0.00235
     - 0.403
     - 0.639
     - 2.04
   * - ff, 1.98 V
     - 0.00204
     - 0.574
     - 0.778
     - 2.36

Every corner is inside both budgets. Inside the range the ratio passes 3/5 at about 47 C and 2/3
at about 78 C at tt, 1/2 at 41 C and 3/5 at 83 C at ss, and 3/5 at 13 C, 2/3 at 46 C and 3/4 at
87 C at ff (1/2 falls just below 0 C at tt). The run of the drawn core against injection locking
at those fractions remains to be made.

Idle current
------------

The core bench takes the settled supply current 5.1 to 5.5 us after the power-down that ends a
conversion, at 0 C and 100 C of each process corner (nA).

.. list-table::
   :header-rows: 1

   * - process and supply
     - 0 C
     - 100 C
   * - tt, 1.8 V
     - 0.18
     - 14.8
   * - ss, 1.62 V
     - 0.16
     - 2.7
   * - ff, 1.98 V
     - 0.58
     - 78.6
   * - ff, 1.62 V
     -
     - 71.3

Most of what remains at ff and 100 C is subthreshold leakage of the rings' off pfet_01v8_lvt
pull-ups. Before the design note "Idle current at fast and hot" the core drew 168 nA at ff,
1.98 V, 100 C.

Crossings
---------

``make crossings`` runs the core bench (sense_osc, ref_osc and tc_bias) and the comparator bench
(tspc_dff and time_comparator) at the two crossings of the specification's ranges, with the
passives at the opposite extreme from the transistors. The figures are from that run on
2026-12-23, on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 1.62 V, 100 C, R and C high
     - ss, 1.62 V, 0 C, R and C low
     - limit
   * - sensing ring (MHz)
     - 45.1
     - 50.5
     - 125
   * - reference ring (MHz)
     - 28.5
     - 22.8
     - 125
   * - first period against the steady one, sensing and reference (%)
     - -0.002, -0.29
     - -0.003, -0.10
     - ±10
   * - settled idle current (nA)
     - 71.3
     - 0.17
     - 100
   * - bias current (uA)
     - 28.7
     - 17.3
     -
   * - bias settling in ARM (ns)
     - 81.1
     - 78.0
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
sample count of the specification's fine trip error row, so the model will see as many dies as the
sweep, and since every sample must hold, eight passing samples leave less than a 10 % chance that
a quarter or more of dies would fail (0.75 to the eighth power is 0.10). The eight sweeps cost
about 10 CPU minutes. ``make mismatch`` prints the table below, and CI prints it after the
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
     - 0.5267
     - 0.5687
     - 0.6108
     - 0.6529
     - 0.6950
     - 0.7370
     - 0.016
     - 2.286
   * - 2
     - 0.5278
     - 0.5700
     - 0.6123
     - 0.6546
     - 0.6968
     - 0.7391
     - 0.004
     - 2.275
   * - 3
     - 0.4680
     - 0.5102
     - 0.5524
     - 0.5946
     - 0.6369
     - 0.6794
     - 0.060
     - 2.275
   * - 4
     - 0.4912
     - 0.5326
     - 0.5741
     - 0.6157
     - 0.6572
     - 0.6989
     - 0.035
     - 2.315
   * - 5
     - 0.5058
     - 0.5481
     - 0.5904
     - 0.6327
     - 0.6750
     - 0.7174
     - 0.014
     - 2.272
   * - 6
     - 0.5128
     - 0.5547
     - 0.5967
     - 0.6387
     - 0.6807
     - 0.7228
     - 0.017
     - 2.289
   * - 7
     - 0.4884
     - 0.5300
     - 0.5716
     - 0.6133
     - 0.6550
     - 0.6968
     - 0.044
     - 2.307
   * - 8
     - 0.4650
     - 0.5071
     - 0.5492
     - 0.5914
     - 0.6337
     - 0.6761
     - 0.064
     - 2.278
   * - sigma
     - 0.0242
     - 0.0243
     - 0.0244
     - 0.0244
     - 0.0244
     - 0.0244
     - 0.023
     - 0.016

Every sample holds the nonlinearity and step rows. The offset of R spreads by 4.9 % of its mean,
about 14 C of trip before trim, while its slope spreads by 0.7 %. The spread is in the reference
ring with its bias (period spread 4.7 % at 0 C against 0.3 % for the sensing ring). One P1, N1 and
P3 stack sets the current of all fourteen starving devices, so its mismatch is common to every
stage and does not average over the ring. The two-point trim at 0 C and 100 C takes out offset and
slope, and what is left is the nonlinearity above. The comparator's decision point lies 13.0 to
19.6 ps from the t_d edge over the eight samples (17.1 ps without mismatch).

Choice of N_FAST
----------------

The fast step is 1/(N·dR/dT), and dR/dT is 0.00211 /C at tt, 0.00235 /C at ss and 0.00204 /C at ff.
A 3 C step needs N of at least 164 at ff, and the 8 us latency allows N up to about 279 at ss_hot,
where the sensing period is 28.1 ns at 100 C. N_FAST = 208 gives 2.04 to 2.36 C per code and
5.99 us at ss_hot, which leaves about a fifth of either limit as margin for the extracted core and
mismatch. At tt the latency is 3.66 us, inside the 4 us stretch row. The fine mode counts
32·N_FAST = 6656 periods, which makes its step 0.064 to 0.074 C per code (sweep step over 32) and
its conversion about 112 us at tt.

Curves
------

.. figure:: plots/ratio.png

   Period ratio over temperature at three corners, and at tt its residue after a linear fit
   against the sensing period's own. The compensation takes the residue from 0.79 C to 0.02 C.

.. figure:: plots/frequency.png

   Both ring frequencies over temperature.

.. figure:: plots/supply.png

   Trip offset against the 1.8 V trip over the supply range at tt.

The plots are made by doc/plots.py from the logs of the sign-off run named above.

Open items
----------

The supply row is unmet until the supply correction in the control is built, and the model, the
agreement bench, the logic flow and the drawn core are not built yet. Each open item is listed
with its figure or reason in ``signoff/pending``.
