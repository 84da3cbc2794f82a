Two Verilator libraries crash ngspice
=====================================

Failure
-------

The first trip bench loaded the control and the bench host as two d_cosim models, each a library
built by ``ngspice vlnggen``. ngspice ended with a segmentation fault at the start of the first
transient, after the warning ``Duplicate value 1 in cm_irreversible() for instance ahost``. Either
library alone ran.

Cause
-----

Both libraries are built around a Verilator model of the same generated name, and their runtimes
share global state once both are loaded into one process.

Fix
---

The bench host and the control are built into one library, ``benches/trip_logic.sv`` with
``rtl/tripsense_ctrl.sv``, and the trip deck has a single d_cosim instance. The control's own
wrapper, ``rtl/tripsense_ctrl_cosim.sv``, stays the interface for decks that need only the control.
