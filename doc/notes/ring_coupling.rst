Ring nodes beside the bias lines
================================

Failure
-------

The first drawn core, with its channel tracks packed by span alone, gave a period-ratio
nonlinearity of 1.29 C at tt on the extracted core against 0.02 C on the schematic (sweep bench,
``signoff sim`` at tt). The ratio's steps over 20 C were uneven, 0.0341 to 0.0396. A trial of the
lock run on the same core at tt, with 2 C steps, found the ratio held at 0.49999 from about 39 to
43 C, and still held with the rails shorted.

Cause
-----

The track of sense stage 2 ran beside vbp over 65 um (7.4 fF), sense_out beside vbp (2.8 fF), and
nodes of the two rings beside each other (xref_n2 to xsense_n2 6.0 fF, ref_out to sense_out 4.8 fF).
Each sensing edge kicked the reference ring's starving bias, and each ring's edges reached the
other's nodes, so the rings pulled each other and the ratio depended on their phase. The same
schematic view with the extracted capacitance lumped to vss gave 0.09 C, which ruled out the
loads themselves.

Fix
---

The channel is grouped: vbn at the bottom next to the n-channel gates, the sensing ring's tracks,
the reference ring's tracks, then the bias's own nets and vbp at the top next to the p-channel
gates, with a vss track shielding each group from the next. No ring node now couples more than
0.6 fF to vbp or vbn, or more than 0.4 fF to a node of the other ring, and the extracted
nonlinearity at tt is 0.10 C. The lock run on this core is recorded in the datasheet.
