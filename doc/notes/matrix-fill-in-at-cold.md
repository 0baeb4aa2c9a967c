# Calibration transients at slow took over 15 minutes

## What was seen
With the gm1-replica DAC, three calibration transients at slow (ss, -40 C,
3.0 V) ran side by side for over 15 minutes of CPU each and were stopped; at
tt one took 3 minutes, and at slow before the DAC change 2.5 minutes. The first
40 us at slow sample 1 alone took 553 s, 460 s of it in factoring the matrix:
3673 equations with 20432 non-zeroes filled in to 51724 more, about 25 ms a
factorization.

## Cause
Sparse 1.3 orders the matrix once by its values at the first factorization;
at -40 C the conductances of the long, lightly biased DAC and reference stacks
span more decades, and the order it chose filled in badly.

## Fix
The calibration and quiescent benches set `.option klu`. The same 40 us took
52 s with 3939 fill-ins, and vu and out agreed with the Sparse run to eight
digits at 5, 16, 30 and 40 us. Nine calibration transients (tt, slow and fast,
three samples each, `-j 8`) then took 5 min 20 s. KLU is not set for the whole
configuration: the AC decks of benches/loop_gain.py, whose operating points
start from nodesets, failed five operating points at tt under KLU that
converge under Sparse 1.3.
