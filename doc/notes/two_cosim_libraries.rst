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

The bench host and the control are built into one library, ``benches/conversion_host.sv`` with
``rtl/tripsense_ctrl.sv``, and every whole-circuit deck has a single d_cosim instance. The host
takes a plan from the deck (the trip sequence, the agree search or a fine conversion), so one
library serves the trip, agree and fine decks. The control's own wrapper,
``rtl/tripsense_ctrl_cosim.sv``, stays the interface for decks that need only the control.
