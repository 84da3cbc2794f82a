Jitter estimate scaled by the stage's gain
==========================================

Failure
-------

The model's edge estimate for the reference ring at tt read 42.8 ps at 0 C and 30.1 ps at 20 C
(model bench, the revision before the model's repairs), while the stage's switching threshold
moved by 1 mV between the two. On a starved stage at a skewed corner the integrated output noise
tripled over 20 C.

Cause
-----

The estimate integrated the output noise of a stage held at its DC threshold up to 10 GHz and
divided it by the slope of the output. That noise is the input noise times the stage's DC gain,
which is high and steep near the threshold of a starved stage, and an edge passes through that
region far faster than the gain builds up, so the estimate followed the gain and not the edge.

Fix
---

The estimate now takes the input-referred noise of the stage at its threshold (.noise with the
opened ring's source as input), integrates it from 10 kHz up to one over the mean 10 to 90 %
transition time of the stage's input edges in the ring runs, and divides it by the input's slope
through the threshold. The reference stage's edges see 0.10 to 0.27 GHz and the sensing stage's 0.32 to 0.76 GHz over
the corners, the estimates at tt fall to about 1.7 ps and 0.4 ps an edge, and no inner
temperature's estimate lies more than 1.1 % off the line through its two neighbours at any corner
(sign-off run of the model's repairs). The jitter of a fine conversion is then about 0.001 C rms,
still labelled an estimate.
