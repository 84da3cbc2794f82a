Logic energy and area
=====================

Failure
-------

The routed control logic took 20.0 nJ per fast conversion at tt, twenty times the analog blocks'
0.94 nJ, on a die of 102 429 um2 with 62 377 um2 of cells, six to ten times the 0.01 mm2 that the
plan gave the logic (flow bench of the sign-off run of revision fb1813b). Before the supply
correction the control was about 5 700 um2 of cells.

Cause
-----

With the supply correction the control had 435 flip-flops and two sums of 53 and 36 bits, mapped
as Kogge-Stone adders, which accumulated C times the factors on every clk cycle of the count, and
clk drove every flip-flop through the whole conversion with no clock gating. The flip-flops and
the clock tree took 88 % of report_power's total. That total also read the clock pins at the SDC
clocks' rates, not the simulated ones, which overstated it: the same routed design at the drawn
core's tt ring periods gives 28.7 nJ with the pins at the SDC rates and 26.3 nJ with every pin at
its simulated activity.

Fix
---

The correction is formed once, after the K-th reference edge has passed its synchroniser, by one
radix-4 product, shifted adds and a divide in a burst of 33 clk cycles. Every register group sits
behind the kit's clock gate, the ring counters' upper bits and the count's are clocked only on a
carry, and the datapath's gates hang off the burst's. The flow takes its activity from a corrected
fast conversion at the drawn core's tt periods, deletes the clocks after reading the dump so that
every pin takes its simulated activity, leaves out the clock tree's insertion-delay buffers and
dummy loads, and places at 65 % utilisation. On the flow runs of 2026-12-24 outside CI the energy
went from 2.89 nJ (the first gated version) to 2.19 nJ (no insertion delay) and 1.85 nJ (carry-gated
count, nested gates, 65 % utilisation), within the 2 nJ of the row logic_energy_budget. The clock
tree still takes 0.80 nJ of it, most of that the clk root, which runs through the whole
conversion. The cells are 26 972 um2, over their budget (design note "Lean control over its cell
budget").
