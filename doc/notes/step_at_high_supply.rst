Fast step over 3 C at ss with 1.98 V
====================================

Failure
-------

On the redrawn core the sweep gave a fast set-point step of 3.026 C per code at ss with 1.98 V,
resistors and capacitors high, and 2.976 C at tt with 1.98 V, each over 0 to 100 C with the
correction off (``signoff sim signoff/tripsense.toml sweep --corner ss_hot --at vdd=1.98``, and
``--corner tt``, 2026-12-25, extracted core). The specification's 3 C holds at every supply, but the
corners run tt only at 1.8 V and ss only at 1.62 V, where the steps were 2.74 C and 2.44 C, so no
row saw it. The row setpoint_step_high_supply now takes tt and ss at 1.98 V.

Cause
-----

The step is 1/(N·dR/dT), and dR/dT falls as the supply rises, at ss from 0.00197 /C at 1.62 V to
0.00159 /C at 1.98 V. N_FAST = 208 was weighed against ff with 1.98 V alone, where 3 C needs N of
at least 199, while ss with 1.98 V needs 212. The redraw then cut the wiring of the sensing ring's
routed nodes by about 15 fF in all and the reference ring's by about 5 fF, so the sensing ring got
faster and R with dR/dT fell by about 2 % at every corner, enough to cross 3 C.

Fix
---

The reference stage load was cut from a 3.34 um to a 3.09 um MIM square, 24.9 fF to 21.4 fF by the
kit's area and perimeter terms. The MIM is about a third of the stage's load and holds no
temperature or supply law of its own, so the reference period falls by 5 to 6 % at every corner,
temperature and supply with its shape kept, and R and dR/dT rise by the same factor. The sweep then
gives 2.86 C at ss and 2.82 C at tt with 1.98 V, and 2.60 C at tt with 1.8 V (first attempt, same
commands, extracted core). The host's typical gain moved by less than 0.001 (-0.4238 and -0.2770 at
0 C and 100 C, supply bench at tt), and the curvature of ln Tc from 3.24e-6 to 3.23e-6 /C2 (sweep at
tt), both typed into the model again, as was the typical die's line of the untrimmed error.

A larger N_FAST would have met the step as well, but 212 puts the corrected latency at ss_hot at
about 7.82 us, 2 % inside 8 us before a slow sensing ring from mismatch, while the faster reference
ring leaves t_d where it was. The ratio passes 1/2 about 16 C lower at each corner, and 3/5 now
passes inside the range at tt too, so the lock run was repeated on this core (datasheet, section
Lock run). In the sign-off run of revision f9ab33f the step is 2.30 to 2.73 C at each corner's own
supply and at most 2.86 C at 1.98 V, the corrected latency at ss_hot stays 7.67 us and the fine step
is at most 0.096 C (model, ff_cold, across a band of 0.024 C).
