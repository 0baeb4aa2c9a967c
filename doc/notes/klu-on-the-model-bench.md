# KLU slowed the model bench down

## What was seen
The DC deck of the model bench took about 2.4 s an operating point at tt
(45 s a sample). With `.option klu`, as the calibration and quiescent benches
use, the same deck took 115 s, each operating point 4.5 to 6.6 s against 1.3
to 2.0 s.

## Cause
Not found. The calibration at cold showed the opposite (note: matrix fill-in
at cold), where Sparse filled the matrix in and KLU was the faster, so the
better solver depends on the analysis and the circuit.

## Fix
The model bench keeps the default solver. Its noise deck could not use KLU in
any case, since KLU breaks `.noise`.
