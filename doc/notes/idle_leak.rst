Idle current at fast and hot
============================

Failure
-------

Settled idle current of the core, taken 5.1 to 5.5 us after the power-down that ends a
conversion, was 117 nA at ff, 1.62 V, 100 C and 168 nA at ff, 1.98 V, 100 C (schematic, core bench
run with ``signoff sim`` at ff_cold with the temperature and supply set). The idle budget is
100 nA, and the first cut held the row only at its four corners, none of them fast and hot. The
earlier reading, 130 ns after power-down, was still a decay tail (4.6 nA at tt against 0.7 nA
settled).

Cause
-----

The plan expected the leak in Ns1 and Ns2, which hold nearly the whole supply in power-down. A
copy of the core bench with a separate supply for each block, and device currents probed in
tc_bias, showed otherwise at ff, 1.98 V, 100 C.

.. list-table::
   :header-rows: 1

   * - path
     - current
   * - tc_bias
     - 97.5 nA
   * - of which M8, the pfet of P3's diode link
     - 89 nA
   * - of which Ns1 and Ns2
     - 0.17 nA each
   * - sense_osc
     - 32.0 nA
   * - ref_osc
     - 45.5 nA
   * - both clock buffers
     - 0.6 nA

In power-down P3 is fully on, so p3_drain sits at vdd while vbp is pulled to vss, and the open link
holds the whole supply. M8 was pfet_01v8 at the minimum length of 0.15 um. A DC run of single
devices, 1 um wide with the whole supply across them at ff, 1.98 V, 100 C, gave these leakages.

.. list-table::
   :header-rows: 1

   * - device
     - L = 0.15 um
     - L = 0.35 um
   * - pfet_01v8
     - 97 nA
     - 0.004 nA
   * - pfet_01v8_hvt
     - 0.26 nA
     - 0.004 nA
   * - nfet_01v8
     - 0.087 nA
     - 0.014 nA

The minimum-length pfet_01v8 is the outlier. M9 (the vbn pull-up) and M11 (the enable inverter's
pull-up) are the same device, and in operation they hold about 1.2 V and the whole supply, so M9
leaked into vbn and added a temperature-dependent share to the bias current.

Fix
---

M8, M9 and M11 are 0.35 um long. The longer M8 hardly conducts at ss and 0 C, where vbp is about
0.82 V, and vbp then reached 5 mV of its value at RUN 1.6 ns later. M7, the nfet of the link, is
therefore 3 um wide instead of 1 um. The link carries no DC current in operation, so neither change
touches the operating point.

.. list-table::
   :header-rows: 1

   * - figure
     - first cut
     - fixed
   * - settled idle, ff, 1.98 V, 100 C
     - 168 nA
     - 78.3 nA
   * - settled idle, ff, 1.62 V, 100 C
     - 117 nA
     - 71.3 nA
   * - bias settling in ARM, ss_cold
     - 82.8 ns
     - 80.5 ns
   * - bias settling in ARM, tt
     - 71.3 ns
     - 71.4 ns
   * - bias settling in ARM, ff_cold
     - 58.0 ns
     - 58.1 ns
   * - ratio nonlinearity, tt, ss_hot, ff_cold
     - 0.038, 0.21, 0.32 C
     - 0.021, 0.23, 0.27 C

The settling figure is the time from bias_en to the last moment that vbp or vbn is more than 5 mV
from its value at RUN, of the 96 ns of ARM (core bench). The nonlinearity moves a little because M9
no longer leaks into vbn at the hot end. What is left of the idle current is the subthreshold
leakage of the rings' off pfet_01v8_lvt pull-ups, which set the curvature and were left alone. The
core bench now holds idle_current at 0 C and 100 C of every process corner.
