# Half-step cell a little more than half

## What was seen
With the half-unit cell drawn at half the unit's width (0.5 um against 1 um, both
50 um long), the threshold in cal moved by 0.56 of a step instead of 0.5.

## Cause
At 0.5 um the PMOS no longer scales with its width; narrow-channel effects give it
more than half the unit's current.

## Fix
The half-unit cell is two unit devices in series. The shift is now 0.53 of a step
(0.1395 mV against a 0.2616 mV step at typical), which bounds the residual after a
noiseless search to 0.53 of a step.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
