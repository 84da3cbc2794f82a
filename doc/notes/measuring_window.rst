Measuring window of the trip deck
=================================

Failure
-------

On the extracted core the trip deck at ss_cold reported no figures: the 15th reference edge after
RUN, which the deck needs to measure the reference period before it resets the control and writes
the codes, had not arrived when the deck paused at 1.6 us (``signoff run
signoff/tripsense.toml``, 2026-12-23).

Cause
-----

The drawn core's wiring slows the reference ring by about half, to some 90 ns a period at ss and
0 C, so 15 edges after RUN take about 1.5 us.

Fix
---

The deck pauses at 2 us. The measuring conversion is still busy then at every corner (at ff_cold
it would end at about 3.1 us), so the reset still lands in mid-conversion.
