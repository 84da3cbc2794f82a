Logic energy and area
=====================

Failure
-------

The routed control logic takes 20.0 nJ per fast conversion at tt, twenty times the analog blocks'
0.94 nJ, on a die of 102 429 um2 with 62 377 um2 of cells, six to ten times the 0.01 mm2 that the
plan gave the logic (flow bench of the sign-off run). Before the supply correction the control was
about 5 700 um2 of cells.

Cause
-----

With the supply correction the control has 435 flip-flops and two sums of 53 and 36 bits, mapped
as Kogge-Stone adders, which the slow corner needs at 8 ns. The sums
accumulate C times the factors on every clk cycle of the count, so they switch for about half of
each conversion, and clk drives every flip-flop through the whole conversion with no clock gating.
The flip-flops and the clock tree take 88 % of the energy.

Fix
---

Not made in this revision, and recorded as it stands. Gating the correction's registers off
outside the count and the divide would remove most of their clock energy. Summing the count once,
by a multiply after the K-th reference edge, would let those registers rest during the count but
adds about eight clk cycles to the pipeline, which already passes its 16-cycle budget above
sensing periods of 20 ns (design note "Correction pipeline past its budget"). A narrower divide of
the correction term alone, 2N plus a quotient of at most 13 bits, would shrink the divider.
