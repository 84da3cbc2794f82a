CI time over its aim
====================

Failure
-------

``make check`` in ``.ci/run`` took 36 min 2 s on 8 cores on a clean clone of the revision before
the model's repairs, over the 30 minutes that CI aims at. The spec group took 28.6 minutes, the
planted faults 5.6 minutes and the drawn core's own configuration 1.6 minutes after them. The
trip deck at ss_hot alone ran 16.4 minutes.

Cause
-----

Every transient of the drawn core took a largest step of 50 ps, and most of its steps were spent
at that bound: 1.3 us of the core with both rings took 32 s at 50 ps and 12 s at 100 ps. In the
whole-circuit decks ngspice also lowered trtol from 7 to 1 for the XSPICE devices, so every step
there was held tighter than in the model's core runs. The sweep ran each mismatch sample on both
views, although the model bench already simulated each sample's extracted core at the same six
temperatures, and the characterisation, which gates nothing, ran in CI. The model fault reran the
model bench at four corners on two cores after the spec group.

Fix
---

The drawn core's runs in the model, the sweep, the agreement bench and the trip deck take a
largest step of 100 ps, and the whole-circuit decks keep trtol at 7 (``set xtrtol=7``), as the
model's core runs do. The model's figures move by at most 0.05 C and the fast trip code not at all
(datasheet, section Model), and the trip deck's latency and energy by under 0.01 %. The mismatch
rows of the nonlinearity and the step take the model bench's own sample runs, the sweep runs at
the corners only, the characterisation is a make target outside CI, and the drawn core's
configuration runs beside the main one on two cores. ``make check`` in ``.ci/run`` on a clean
clone then took 17 min 37 s, 12.7 minutes of it in the spec group and 4.6 in the faults.

Second failure
--------------

With the supply correction's longer trip and agree decks and the flow bench added, an earlier
clean-clone run of ``.ci/run`` took 32 min 14 s in ``make check``. The flow started about 12.5
minutes into the spec group and took 10.5 minutes, and the planted faults took 8.5 minutes after
it, as the model's fault reran the model bench at all four corners to reach fine_resolution.

Second fix
----------

The model's fault aims at ``fine_resolution_widest``, the fine step at ff_cold, where the step is
widest and where the fault's longer switch moves it past 0.1 C, so it reruns one model run. The
flow runs its steps on all eight cores. ``make check`` in ``.ci/run`` on a clean clone of
revision 37fb95c on 2026-12-24 then took 25 min 50 s, and on one of this revision 22 min 30 s,
19.5 minutes of it in the spec group, with the flow bench's 9.3 minutes inside it, and 2.5 in the
faults, which still caught the fault at 0.110 C against 0.1 C.

Third overrun
-------------

With the lean control, ``make check`` in ``.ci/run`` on a clean clone of revision e04bfe5 on
2026-12-24 took 33 min 3 s, 28.9 minutes of it in the spec group. The flow bench took 15.5
minutes, 9.4 of them in detailed routing, which needed eight passes and 25.6 CPU minutes to clear
about 2 100 first-pass violations, mostly shorts on met1, on the denser placement at 65 %
utilisation. Its threads shared the eight cores with the sign-off's simulations, whose benches
took 155 minutes of run time against 115 in revision fb1813b, the core bench, which simulates no
logic, 17.1 against 10.5. The row ci_time is listed in ``signoff/pending``. Not tried yet: routing
at a lower utilisation, which costs clk wire energy against the 2 nJ budget, and a flow with fewer
threads so that it holds fewer cores while the simulations run.

Fourth overrun
--------------

On 2026-12-25 ``make check`` in ``.ci/run`` on a clean clone took 52 min 23 s for revision 64e75ee
and 65 min 36 s for a658388, and in the second the trip decks at ss_hot and ss_cold did not finish
inside the trip bench's 30 minutes. Alone, the same decks took 13 and 15 minutes. The core bench's
four runs at tt took 106 to 123 s each on the redrawn core and 134 to 143 s on the previous one,
side by side with nothing else running, where none of its runs had taken more than 2.06 minutes
beside the whole sign-off the day before. The machine, and not the redrawn core, set the time.

The configuration now doubles every time-out (``patience = 2``), and ``make check`` on a clean
clone of revision 75b9466 took 52 min 15 s, 45.2 minutes of it in the spec group and the trip
deck at ss_hot 20.6 minutes. The row ci_time stays in ``signoff/pending``. Not tried yet: the two
remedies named above, and a shorter trip deck at ss.
