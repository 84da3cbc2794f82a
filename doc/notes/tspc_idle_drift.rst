TSPC flip-flop drifts while the comparator idles
=================================================

The comparator's flip-flops sit clocked for an unbounded time after each conversion, usually with
t_d high, and after reset with t_d low. The plain nine-transistor TSPC flip-flop has a dynamic node
in each of these states.

Failure
-------

A copy of tspc_dff without M7, M8, M14 and M15 was run through the comparator bench at tt, 1.8 V
and 25 C. With t_d high and t_a_hi risen after t_d, second_out of the q_hi flip-flop was left
floating at 0 V. Leakage through M4 raised it to 1.68 V in about 1.5 ms (0.2 ms at 100 C), so q_hi
turned to 1 and the third stage conducted on the way. With t_d low, q_n floated and drifted
towards mid-rail, and the output inverter conducted.

.. list-table::
   :header-rows: 1

   * - cell
     - idle current, t_d high
     - idle current, t_d low
     - outputs wrong after the holds
   * - without keepers
     - 3.0 nA
     - 36.8 nA
     - 1
   * - with keepers
     - 0.57 nA
     - 0.57 nA
     - 0

Cause
-----

While clk is high, second_out is driven only when first_out is high. Once d has risen after the
edge, or was already high before it, nothing drives second_out. While clk is low, the third stage
is cut off at both ends and nothing drives q_n. first_out also floats while clk is high and d is
low, but it only drives M5, and M4 is off then, so its drift costs no current.

Fix
---

M7 and M8 hold second_out at the level that q_n implies while clk is high. M8 returns through M6,
so it is inactive while clk is low and does not fight the precharge. M14 and M15 form a weak
inverter from q back to q_n and hold q_n in both phases. The keepers are long-channel so that the
stages they hold can overwrite them. They raise clk-to-q at tt from 192 ps to 350 ps, which is of no
consequence because the control reads q_lo and q_hi 20 to 40 ns after t_d. The cell remains a single-phase design, with clk
as its only clock.
