Reference ring too slow for the fast step
=========================================

Failure
-------

The first sizing of the bias and the reference ring (stack diodes of about 3.5 um and 9.5 um,
degeneration of about 20 kohm, 4.5 um MIM per stage) ran the reference ring at 25 MHz against the
sensing ring's 61 MHz at tt and 25 C. The period ratio was only 0.37 to 0.52 over 0 to 100 C, so at
N_FAST = 192 the fast step came out at 3.46 C per code in the sweep bench, above the specification's
3 C.

Cause
-----

The step is 1/(N·dR/dT). With the ratio slope near 0.34 %/C, a small ratio gives a small dR/dT, and
the ratio was low because the starved stages were heavily loaded.

Fix
---

The reference stage load was cut to a 3.34 um MIM and the starving devices, their lengths and the
stack were retuned together at tt, ss 1.62 V and ff 1.98 V for linearity. The ratio now spans about
0.5 to 0.73 at tt, and N_FAST was raised to 208, which gives 2.0 to 2.35 C per code at the four
corners (sweep bench).
