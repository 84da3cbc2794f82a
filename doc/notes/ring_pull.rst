Rings pulled in the model's runs
================================

Failure
-------

The model bench and the sweep's extracted view took both ring periods from one run in which the
two rings started together, as in RUN. Near a period ratio of 1/2 the rings pull each other over
such a window. At ff_cold and 20 C the ratio of the two rings run together is 834 ppm below that
of each ring run alone for 2.5 us (about 0.25 C of trip), and at tt and 20 C, away from 1/2, it
is 29 ppm below (``make free-check``). The pulled point at ff_cold and 20 C widened the model's
fine step at ff_cold to 0.0951 C and raised the extracted nonlinearity there to 0.39 C, and the
model then held the ratio at 1/2 over the lock band as well, so the same effect counted twice.

Cause
-----

The rings couple through the core's own wiring, and over the first microsecond after a common
start their phases drift slowly near a ratio of 1/2, so the period that a line through the edges
gives depends on the window. The lock run shows the steady-state band that a long conversion sees,
which is the only lock effect that the model should carry.

Fix
---

Each run now gives each ring its period where the other cannot pull it. The reference ring runs
alone from a start as in RUN, 96 ns after bias_en, for 14 edges. ref_en then falls, the sensing ring
starts 50 ns later and runs alone for 14 edges, and the bias stays on. Each ring's offset is taken
from its own enable. The first temperature of a sweep runs with windows long enough for ss and
1.62 V, and the others with windows sized from it. ``make free-check`` compares the bench's ratio
at 20 C with each ring run alone. It differs by 0.8 ppm at ff_cold and by 3.4 ppm at tt.

Two first tries failed. Windows ended by pausing the run every 100 ns to count edges moved single
reference periods by up to 10 ps after each resume, about 100 ppm on the fitted period. The first
fixed windows counted one more reference edge after ref_en fell, from the wave still in the ring,
which read the ratio at 40 C at tt 0.45 % high. The reference ring's window now closes as ref_en
falls.
