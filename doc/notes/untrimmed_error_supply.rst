Untrimmed error away from nominal supply
========================================

Failure
-------

The first model bench stopped at ss_hot and ff_cold with "code 3816.32 is not crossed between
-20.0 and 120.0 C" and "code 2743.46 is not crossed" (``signoff sim signoff/tripsense.toml model
--corner ss_hot,ff_cold --samples 0 -j 2 --out build/model_work/corners``), so fine_resolution had
no figure at two corners.

Cause
-----

The error before trim sets each code from the typical die's line, which is made at 1.8 V. At
1.62 V the die's fine trip code runs from 2216 at 0 C to 3551 at 100 C against the line's 2744 to
3936, so the line's codes near 90 C lie beyond the die's range, and the spline's cubic end pieces
gave no useful trip point outside 0 to 100 C.

Fix
---

The untrimmed error is taken at nominal supply only, where the specification reads it, and the
bench prints a line saying so at any other supply. The ratio and the other curves carry on in a
straight line from their end slopes outside the simulated span, and the search runs from -50 C to
150 C, which holds every untrimmed sample and corner at 1.8 V
(``build/model_work/corners_1v8`` and ``build/model_work/samples``).
