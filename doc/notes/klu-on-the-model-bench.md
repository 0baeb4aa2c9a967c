# KLU slowed the model bench down

## What was seen
The DC deck of the model bench took about 2.4 s an operating point at tt
(45 s a sample). With `.option klu`, as the calibration and quiescent benches
use, the same deck took 115 s, each operating point 4.5 to 6.6 s against 1.3
to 2.0 s.

## Cause
As in the calibration at cold (note: matrix fill-in at cold), the ordering
that each solver picks decides the fill-in, and for this circuit's DC matrix
KLU's is the worse one.

## Fix
The model bench keeps the default solver. Its noise deck could not use KLU in
any case, since KLU breaks `.noise`.
