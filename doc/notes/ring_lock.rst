Rings locked through crossing wires
===================================

Failure
-------

The lock run of the drawn core held the period ratio at exactly 1/2 over 0.5 C at 49.4 C at tt and
at 19.8 C at ff_cold, also with 1 mohm in each rail. Over that band the fine trip code stands
still, so the codes whose trips would fall inside it all trip at one edge of the band and the next
code at the other. The model carried the band, but the model bench took the fine step from the
slope of the rings alone and left the band out. Taken as the largest step between the trip
temperatures of neighbouring fine codes over 0 to 100 C, the step was 0.497 C at tt and ff_cold
against the specification's 0.1 C (model bench, ``signoff sim signoff/tripsense.toml model
--corner tt`` and ``--corner ff_cold``).

Cause
-----

Every ring node ran in one channel of metal3 tracks between the n-channel and p-channel bands,
the sensing ring's group below the reference ring's. Each node had to reach both bands, so the
risers of one ring from its far band crossed the other ring's tracks, and the sensing ring's
crossed vbp and vbn. The extraction held 5.2 fF between the two rings' nodes, 3.4 fF from the
sensing nodes to vbp and vbn and 1.8 fF to the bias's other nets, each pair under 0.6 fF.

The pull was measured on copies of the model bench's extracted netlist at tt, run by hand in
ngspice for 6.6 us at 47.6 C and 50.6 C, either side of the crossing. Over each reference period
the sensing ring advances by about two of its periods, and a Fourier series in the rings' relative
phase, fitted to that advance, spread over 2.75e-3 periods, which over the advance's slope of
0.0070 periods a C is a band of 0.40 C. With the couplings between the two rings moved to vss,
each side keeping its load, the spread fell to 6.9e-5 (0.010 C, against 0.012 C of fit error),
and with the sensing ring's couplings to vbp, vbn and the bias moved instead it stayed at 2.82e-3.
The crossings between the rings set the band.

Fix
---

The sensing ring's tracks now run below the n-channel band and the reference ring's, with vbp,
vbn and the bias's shared nets, above the p-channel band. A ring reaches its far band on metal4
inside its own slots, so no wire of one ring crosses a wire of the other. The n-channel devices
face the low channel and the p-channel devices the high one, each band's rail runs between the
bands, the sensing capacitors sit below the low channel and the reference ring's above the high
one. The bias keeps its own channel between the bands inside its slot, and its nets that the
reference ring shares rise to the high channel on metal4. A grounded metal4 line between each
sensing slot and its reference neighbour stops the two rings' metal4 risers from facing each
other. The extraction holds 0.03 fF between the rings, 0.29 fF from the sensing ring to vbn and
0.004 fF to vbp. The core grew from 42.7 um to 52.0 um in height, 12 417 um2 against 10 195 um2.

The first redraw without the metal4 lines left 0.35 fF between the rings, most of it in two pairs
of risers 7 um apart, and 1.2 fF to vbn.

The lock run now also fits the same phase pull to its fine steps, pooled with each step's own mean
removed, which gives the band where it is far narrower than the 0.25 C steps. On the redrawn core
(``signoff sim studies/lock_run.toml lock_run --corner CORNER -j 1 --samples 0 --out
build/lock_run_CORNER`` at tt, ff_cold and ss_hot, 10 ohm a rail) no step sticks, every step lies
within 10 ppm of the line through the outer ones, and the band at 1/2 is 0.009 C at tt (55.3 C),
0.021 C at ff_cold (26.6 C) and 0.008 C at ss_hot (88.2 C), each within 0.004 C. 3/5 at ff_cold
(86.1 C) gives 0.005 C. The model holds the ratio at 1/2 over those bands, and the largest step
between neighbouring fine codes is then 0.097 C at ff_cold and 0.088 C at tt, each across the band
(model bench).

The band that is left comes from the 0.03 fF between the rings. On the extracted netlist at tt with
ideal rails the first harmonic of the pull is 3.4e-5 periods, 1.0e-5 with those couplings moved to
vss and 3.4e-5 with the sensing ring's couplings to vbn or to the bias moved instead. The 10 ohm in
each rail leaves it as it is, and so do separate drivers for the two enables. The first try, whose
lock run exceeded its 45-minute limit while other runs shared the cores, was repeated with 90.
