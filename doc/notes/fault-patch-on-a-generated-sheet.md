# A planted fault that no longer applied

## What was seen
The first `.ci/run` on a fresh clone of commit d66218a ended SIGNOFF FAIL on
the faults check alone: `patch` rejected class_ab_replica_length ("1 out of 1
hunk FAILED" on xschem/bias_network.sch). Every row was met.

## Cause
The patch edited bias_network.sch, which draw_bias_network.py types out. When
the generator was changed to draw the legs in bands, the sheet was written
anew and the patch's context no longer matched.

## Fix
The slip is now planted where a designer would make it, in the device table
of draw_bias_network.py (NA1 typed out 5u long), and the fault's build runs
the generator before `make netlists`. On a patched copy the quiescent bench
printed 800.9 uA against the 200 uA limit at tt. The second `.ci/run`, on a
fresh clone of commit f497144, caught it.
