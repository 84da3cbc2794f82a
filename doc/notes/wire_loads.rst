Wire loads of the drawn core
============================

Failure
-------

The schematic view carried 2 fF of estimated wiring on each ring node and 15 fF on vbp and vbn.
The first drawn core (``signoff extract signoff/tripsense_core.toml tripsense_core``, 2026-12-23)
had 12 to 53 fF on the ring nodes and 82 fF on vbn. In the core bench at tt and 25 C the extracted
sensing ring ran at 49.2 MHz against 59.5 MHz on the schematic and the reference ring at 24.5 MHz
against 33.0 MHz, so the period ratio, the fast step and the latency all moved away from what the
schematic had predicted.

Cause
-----

Each ring node is a channel track spanning one to five slots of a 13 um pitch, a metal2 or metal1
riser from each band, and a metal4 drop from its MIM capacitor across the p-channel band. That is
15 to 25 fF whatever the routing, against 22 fF of MIM on a reference stage. In that first core the
stage order ran 1 to 7 along the row, so each ring's last stage drove a track over the whole row
(53 fF on sense_out, 47 fF on ref_out).

Fix
---

Each ring is folded over its seven places (stages 1, 7, 2, 6, 3, 5, 4), so no hop spans more than
five slots and the loop closes beside its first stage. The ring nodes now carry 17 to 29 fF. The
schematic view takes its wire loads from the extraction of the drawn core, written by
``layout/wire_loads.py`` (``make wire-loads``), so the schematic rows are judged at the loads that
the layout has. On the schematic at tt the fast step became 2.66 C against 2.28 C, and the
nonlinearity 0.07 C against 0.02 C (sweep bench, ``signoff sim`` at tt).
