Logic outputs lost in a second transient
========================================

Failure
-------

The trip bench first ran two transients in one deck, a short one that measured both ring periods
and a second one, with the codes altered in, for the conversions. The second transient's results
did not repeat from run to run, and the trip bench failed in some runs.

Cause
-----

ngspice builds a new d_cosim model for each ``tran``, but its Verilator shim
(``verilator_shim.cpp`` of the ngspice distribution) keeps the previous output levels in a static
array. An output of the new model that started at the level held at the end of the first run was
never driven, so its bridge kept a stale value.

Fix
---

The trip bench is one transient. It stops at 1.6 us inside a first, measuring conversion, takes
the periods and writes the codes with ``alter``, and resumes to the last done. The measuring
conversion runs with the set point at its top code and is ended by a reset of the control as soon
as the host reads the code. It is left out of the flag and t_d edge counts, and counts for the
ring edges in ARM and for the edges after the reset.
