Trip shift with supply
======================

Failure
-------

The supply bench moves the trip by 53.5 C at 0 C and by 35.2 C at 100 C between 1.62 V and
1.98 V (schematic, tt, supply bench in the sign-off run of 2026-12-23). The specification allows 3 C.

Cause
-----

The trip is set by the period ratio, so it moves with the difference of the two rings' supply
laws. The characterisation bench gives these logarithmic sensitivities of the period to the
supply at tt (schematic, sign-off run of 2026-12-23).

.. list-table::
   :header-rows: 1

   * - ring
     - dlnT/dVDD at 0 C
     - dlnT/dVDD at 100 C
   * - sense_osc
     - -0.86 /V
     - -0.76 /V
   * - ref_osc with tc_bias
     - -1.50 /V
     - -1.05 /V

The starved share of the reference period follows the overdrive of the P1, N1 and P3 stack, which
grows with the supply faster than an inverter's drive. Over 0.36 V the difference of 0.64 /V at
0 C and 0.29 /V at 100 C moves ln R by 23 % and 10 %. The ratio's own slope is 0.42 %/C at 0 C and
0.30 %/C at 100 C, which accounts for the 53.5 C and 35.2 C seen.
This is finding DR2 of the design review, and the degeneration resistor in the stack reduces the
stack's law but does not match it to the inverters'.

Attempts
--------

Each attempt was retuned for linearity at tt, ss 1.62 V and ff 1.98 V and run through the sweep
and supply benches at the schematic level. Attempts 2 and 3 were run in a design search outside
the project and are not kept as benches.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - shift at 0 C
     - shift at 100 C
     - what it cost
   * - 1
     - 18.8 kohm degeneration in the stack (adopted)
     - 53.5 C
     - 35.2 C
     - nothing, the other rows are met
   * - 2
     - standard PMOS pull-ups on sensing stages 1, 3 and 5, to steepen the sensing ring's law
     - 8.3 C
     - 5.4 C
     - the ratio slope fell, so the fast step rose to about 5.3 C per code and the ss
       nonlinearity to 0.61 C
   * - 3
     - 63 kohm degeneration, retuned
     - 9.3 C
     - 9.0 C
     - fast step 3.2 C per code at N_FAST = 208, ss nonlinearity 0.36 C

None of the three meets 3 C, and the two that come closest break the step or the nonlinearity
row. Attempt 1 stays in the design and the row stays open in ``signoff/pending`` with its figure.

Next step
---------

An analog match of the two supply laws over the whole range looks out of reach with this
topology. A supply correction in the control, using the reference count of a second conversion at
a known ratio, changes the architecture and needs its own design review first.
