Gated register groups missing their reset in Verilator
======================================================

Failure
-------

With the register groups first behind the kit's clock gates, the logic bench gave two failures in
its first conversion after reset: t_d rose on the 414th half edge instead of the 416th, and done
came one half period early. Every later conversion was right.

Cause
-----

Verilator is two-state and starts every variable at 0, so reset_n starts at 0 and never falls.
The state group's flops reset on the falling edge of reset_n or, while it is low, on their clock,
and the state gate stayed closed in IDLE, so ring_hold kept its starting 0 instead of its reset
value 1. The sensing ring's counters were therefore out of reset at time 0, and the bench's first
sense_clk level counted as a rise. Silicon and Icarus see reset_n fall from an unknown level, and
the reset test passed.

Fix
---

Every clk gate is also open while reset_n is low, so the groups clock their reset values in on
the first clk edges of the reset whatever the simulator does. Outside reset the gates are as
before. The logic bench gives 0 failures and the reset test 0 unknown outputs.
