Correction pipeline past its budget
===================================

Failure
-------

The plan holds the supply correction's pipeline, from the K-th reference edge to N' in the sense
domain, to 16 clk cycles. The logic bench measures 15.32 clk cycles at worst over its corrected
conversions with sensing periods up to 20 ns, but 16.20 at 22.7 ns, and the design's bound at
its slowest sensing period of 30 ns is 18.5 clk cycles. The drawn core's sensing period reaches
34 ns at ss_hot.

Cause
-----

The clk side takes at most 11 cycles: one to two of the reference-to-clk synchroniser, eight of
the divide, which gives two quotient bits a cycle so that each cycle holds one wide subtraction, and
the request. The two-flop synchroniser of the request in the sense domain then takes up to two
sensing periods, which alone pass 16 clk cycles above a 64 ns period and take 68 ns at ss_hot. A
faster divide would put two wide subtractions in one 8 ns cycle at the slow corner.

Fix
---

None in the logic. What the budget protects is the lead of the count over t_d: N' must reach the
sense domain before the half count does. The model now prints that lead for a die 3 sigma low in
R at every corner, at the corner's supply and at 1.8 V, less the pipeline of 11 clk cycles and two
sensing periods, and the row correction_lead holds it above zero. The lead is about 20 reference
periods at ss and 1.62 V, so the pipeline of 2 to 3 reference periods leaves wide margin. The
logic bench keeps the 16-cycle check for sensing periods up to 20 ns and checks every conversion
against 11 clk cycles and two sensing periods.

Later change
------------

The lean control forms the correction once, after the K-th reference edge has passed its
synchroniser, in a burst of 33 clk cycles, so the pipeline is now up to 35 clk cycles and two
sensing periods. The budget of 16 cycles gave way to 40 cycles for the burst, which the logic bench
holds in every corrected conversion, and the model takes the pipeline as 42 clk cycles and two
sensing periods in the row correction_lead.
