Trip figures moved by the host's plan sources
=============================================

Failure
-------

The trip, agree and fine decks share one host, which takes its plan (trip sequence, agree search
or fine conversion) from two digital inputs. With those inputs driven by two DC sources of their
own in the shared whole-circuit netlist, the trip deck at tt measured a sensing period of
20.780920 ns and an M* of 95.034235, where the deck before the change measured 20.780876 ns and
95.034192 (``signoff sim signoff/tripsense.toml trip --corner tt --out build/agree_work/trip_after``,
stopped after its measuring conversion).

Cause
-----

Each voltage source adds a branch equation, so the two new sources renumbered the unknowns of the
circuit matrix. The solver's rounding then differed, and the measured periods moved by about 2 ppm
although the circuit itself was unchanged.

Fix
---

Each deck drives the plan bits through an adc_bridge from nodes that exist already (vss for 0,
vdd for 1), which adds no unknown. The trip deck then prints every figure identical to the last
digit of the deck before the change (``build/agree_work/trip_before`` and
``build/agree_work/trip_after`` at tt).
