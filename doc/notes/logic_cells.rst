Lean control over its cell budget
=================================

Failure
-------

The lean control's routed cells stay above the 20 000 um2 of the row logic_cells_budget in three
attempts, all flow runs of 2026-12-24 outside CI. The first two also missed setup at the slow
corner.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - cells
     - setup slack, slow
   * - 1
     - correction formed once in a gated burst, Brent-Kung adders, no port buffers
     - 31 285 um2
     - -2.77 ns
   * - 2
     - Sklansky adders, each step's operation, Booth digit and shift decoded into flops a step
       ahead, clock trees of clkbuf_2 to clkbuf_8
     - 30 479 um2
     - -0.52 ns
   * - 3
     - fine shift folded into the scale select, non-restoring divide, no insertion-delay
       balancing, 65 % utilisation
     - 26 972 um2
     - 0.25 ns

Cause
-----

Synthesis alone gives about 23 000 um2, of which 7 600 um2 are flip-flops. The correction must
give the model's integers bit for bit, which fixes the widths: a 52-bit dividend and remainder, a
37-bit product and numerator and a 36-bit denominator, with a 37-bit and a 52-bit adder and their
operand selections, about 8 000 um2 together. The Brent-Kung product adder missed the slow corner by
2.8 ns, so the faster and larger Sklansky trees are needed, and placement and the clock trees add
about 4 000 um2. The 20 000 um2 would hold only without that datapath or with a correction of
fewer bits than the model's.

Fix
---

None that keeps the arithmetic. The row stays in signoff/pending with the three attempts in its
out_of_reach record, and the routed figure of each sign-off run.
