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

Figures below come from the sign-off run of 2026-12-23 (``signoff run signoff/tripsense.toml``,
signoff 1.6c) on the schematic, with junction areas and estimated wire loads, unless another run
is named. No figure is from an extracted layout or from the model, since neither is built yet.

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
rails.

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
     -
     -
     -
     - 2
   * - fast set-point step (C per code)
     - 2.28
     - 2.04
     - 2.04
     - 2.35
     - 1 to 3
   * - ratio nonlinearity after a linear fit (C)
     - 0.04
     - 0.21
     -
     - 0.32
     - 0.5
   * - trip shift over 1.62 to 1.98 V (C), 0 C and 100 C
     - 53.5, 35.2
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
   * - idle supply current (nA)
     - 4.6
     - 9.7
     - 4.5
     - 5.0
     - 100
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
the same sweep as ss_hot. The sensing ring's first period is within 0.003 % of its steady one at
every corner. In the trip bench's four conversions at every corner the flag is right each time,
exactly one t_d edge rises per conversion and no ring edge reaches a counter between start and RUN.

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
     - 0.192
     - 0.171
     - 0.210
   * - reference period TC at 50 C (%/C)
     - -0.158
     - -0.191
     - -0.135
   * - sensing dlnT/dVDD at 0 C and 100 C (1/V)
     - -0.86, -0.76
     - -0.90, -0.79
     - -0.83, -0.74
   * - reference dlnT/dVDD at 0 C and 100 C (1/V)
     - -1.50, -1.05
     - -1.72, -1.16
     - -1.34, -0.97
   * - sensing curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - -2.86, -2.90, -2.75
     - -2.47, -2.57, -2.43
     - -3.10, -3.12, -2.98
   * - reference curvature of ln T at 1.62, 1.8, 1.98 V (ppm/C2)
     - 6.27, 3.16, 1.43
     - 8.67, 4.23, 1.88
     - 4.54, 2.29, 1.02
   * - R at 0 C and 100 C
     - 0.502, 0.713
     - 0.479, 0.688
     - 0.530, 0.749
   * - ratio slope s (%/C)
     - 0.348
     - 0.359
     - 0.342

The ratio is linear when the curvature of ln R equals -s²/2, about -6 ppm/C2. At 1.8 V the
difference of the two rings' curvatures is -6.1 ppm/C2 at tt, so the compensation is centred. It
moves to -9.1 ppm/C2 at 1.62 V and -4.2 ppm/C2 at 1.98 V, because the stack's overdrive changes with
the supply. The sweep, run at each process corner with that corner's supply, leaves 0.21 C of
nonlinearity at ss_hot and 0.32 C at ff_cold.

The supply laws do not match. The reference ring's dlnT/dVDD is 0.64 /V steeper than the sensing
ring's at 0 C and 0.29 /V steeper at 100 C (tt), and that difference, not the curvature, is what
moves the trip by 53.5 C over the supply range. The design note "Trip shift with supply" records the three
attempts made against it.

Diode overdrives
----------------

The core bench prints each diode's gate voltage less the device's own threshold, with the bias
settled before RUN (``signoff sim`` of the core bench at each corner, 2026-12-23, schematic).

.. list-table::
   :header-rows: 1

   * - device
     - tt 25 C
     - ss 0 C
     - ss 100 C
     - ff 0 C
   * - P1 (mV)
     - 402
     - 254
     - 379
     - 485
   * - N1 (mV)
     - 176
     - 109
     - 186
     - 203
   * - P3 (mV)
     - 365
     - 236
     - 365
     - 438

Every diode stays in strong inversion at ss and 0 C with 1.62 V, which is the headroom case of the
low-threshold stack.

Choice of N_FAST
----------------

The fast step is 1/(N·dR/dT), and dR/dT is 0.00211 /C at tt, 0.00235 /C at ss and 0.00204 /C at ff.
A 3 C step needs N of at least 164 at ff, and the 8 us latency allows N up to about 279 at ss_hot,
where the sensing period is 28.1 ns at 100 C. N_FAST = 208 gives 2.04 to 2.35 C per code and
5.99 us at ss_hot, which leaves about a fifth of either limit as margin for the extracted core and
mismatch. At tt the latency is 3.66 us, inside the 4 us stretch row. The fine mode counts
32·N_FAST = 6656 periods, which makes its step 0.064 to 0.074 C per code (sweep step over 32) and
its conversion about 112 us at tt.

Curves
------

.. figure:: plots/ratio.png

   Period ratio over temperature at three corners, and at tt its residue after a linear fit
   against the sensing period's own. The compensation takes the residue from 0.79 C to 0.04 C.

.. figure:: plots/frequency.png

   Both ring frequencies over temperature.

.. figure:: plots/supply.png

   Trip offset against the 1.8 V trip over the supply range at tt.

The plots are made by doc/plots.py from the logs of the sign-off run named above.

Open items
----------

The supply row is unmet, and the model, the agreement bench, the logic flow and the drawn core are
not built yet. Each open item is listed with its figure or reason in ``signoff/pending``.
