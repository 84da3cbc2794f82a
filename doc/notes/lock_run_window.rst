Coarse window of the lock run
=============================

Failure
-------

The lock run stopped at ss_hot before its fine steps with "6 edges in the window, need 10". Its
coarse run simulated the extracted core for a fixed 1000 ns at each of -10, 15, 40, 65, 90 and
115 C, and measured both periods between 444 ns, when the rings have settled, and the end. The
first pass of ``signoff sim studies/lock_run.toml lock_run --corner ss_hot -j 1 --samples 0 --out
build/lock_run_ss_hot`` found 6, 7, 8, 8, 8 and 9 reference edges in that window.

Cause
-----

At ss and 1.62 V the extracted reference ring runs at 93.4 ns a period at -10 C and 62.1 ns at
115 C, so the 556 ns left after the settling hold only six of its periods at the cold end. At tt
the ring runs at 47.8 ns a period at 0 C (core bench of the sign-off run), and the same window
holds about eleven, which is why the run passed there and at ff_cold.

Fix
---

The coarse run keeps its 1000 ns first pass. A step whose slower ring leaves fewer than ten edges
after the settling runs again, for the settling plus 1.25 times ten of the slowest period seen in
that pass (1620 ns at -10 C down to 1230 ns at 115 C at ss_hot), which leaves 12 or 13 edges. At
tt and ff_cold no step falls short, so their coarse runs and fine steps are unchanged. A ring too
slow to give two edges in the first pass still stops the run.
