Reference ring's last edge counted as stray
===========================================

Failure
-------

The trip bench first counted every ring clock edge outside RUN and found 3 at tt, one per
conversion, all on ref_clk about 17.6 ns after ref_en fell, 1.7 ns after done.

Cause
-----

A gated ring drains after its enable falls: the forced level of the gated stage runs once through
the seven stages, and the reference stage delay is about 2.5 ns. The last edge can land after done,
while the control holds both counters in reset, so it is never counted. The count was wider than
the hazard it stands for, an edge that reaches a counter after it leaves reset in ARM (review
finding DR5).

Fix
---

The bench counts ring edges from each start to RUN, which covers ARM and the counters' release,
and from time zero to the first RUN (row ``arm_ring_edges``). The drain edges after the last
conversion are printed as ``drain_edges`` for reference and gate nothing.
