Trim error stepping over the lock band
======================================

Failure
-------

The model took each die's error after trim at set temperatures 1 C apart, from the line's
fractional code. At tt, with the jitter draws left out, the error read 0.16 C on that grid and
0.41 C on a 0.01 C grid: the lock band spans 48.95 to 49.45 C there, and a set point of 49.04 C
trips at the band's top, at 49.45 C. Sample 2 read 0.47 C against 0.72 C, and the host, which
programs whole codes, adds up to half a fine step that the fractional code left out. The band of
tt was also applied at ss_hot, where the lock run found none.

Cause
-----

The worst set temperature of a band lies wherever the programmed code first passes the held code,
which a 1 C grid reaches only by chance, and the code was not rounded as the host rounds it.

Fix
---

The host rounds the line's code to the nearest whole code, and the error is taken at every
0.01 C from 0 to 100 C. The trip search finds where M* first reaches each code on a 0.005 C grid
in one pass. Each corner holds the ratio at 1/2 over the band that the lock run measured there
(0.5 C at tt and ff_cold, none at ss_hot), and a corner that the lock run did not reach takes the
widest measured band. A unit test places a band between two 1 C grid points and finds its worst
error, 0.32 C early, only on the fine grid.
