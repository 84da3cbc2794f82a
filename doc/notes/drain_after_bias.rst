Reference ring drained after its bias fell
==========================================

Failure
-------

The trip deck at ss_cold on the redrawn core counted 2 ring edges in ARM (row ``arm_ring_edges``),
both ref_clk edges that landed 0.3 ns after the host's back-to-back start.

Cause
-----

ref_en fell as DONE began and bias_en two clk cycles later, 16 ns. The starved reference ring
drains for up to half a period after its enable falls, 31 ns at ss_cold (period 62.1 ns in the
trip deck), so its last stage was still switching when the bias went off and slowed further. Its
draining edge then came after the next start, which the host gives 24 ns after ref_en falls. The
previous core passed only because its ring stopped at a luckier phase.

Fix
---

STOP lasts six clk cycles, so bias_en falls and done pulses 48 ns after ref_en. The ring drains with
its bias on, and the next start comes after its last edge. A conversion is 32 ns longer. The trip
deck at ss_cold then counts no edge in ARM (run of 2026-12-25, schematic comparator, extracted core).
