# Operating point taken cold at a rail

## What was seen
In the trim bench the offset at the lower rail read 820 mV, and the bench took
5 minutes. The operating point with the common mode at exactly 0 V failed gmin
and source stepping, and ngspice fell back to a transient operating point, which
with the servo's 1 F capacitor is both slow and wrong.

A first fix walked the common mode from mid-supply to each rail in 30 steps.
At fast, mismatch sample 4, the walk down failed at a common mode of 0.54 V: the
point's Newton iterations did not converge from the point before, ngspice fell
back to a cold operating point, and that failed too, which voided the sample.
With the code lines still behavioural, a cold operating point at 0 V on the
same sample converged silently to a false state, 1.4 V of offset.

## Cause
The code lines of the trim bench were behavioural sources that computed each bit
from a code number. Source stepping does not ramp behavioural sources, and with
the servo loop closed the solver found no way in at the rail, or found a wrong
one. Steps of a thirtieth of half the supply were too coarse for the input
stage's hand-over from one pair to the other at fast.

## Fix
The code and cal lines are plain voltage sources, set bit by bit from the control
block, as in the AC benches. Each rail is reached by its own DC sweep of 100
steps from mid-supply, so the first point is the operating point at mid-supply
and every later one starts from its neighbour. Runs of the trim deck at slow
samples 1, 2 and 14, fast sample 4 and tt sample 3 each reached 0 V and avdd
(rail offsets 1.31, 0.22, 0.94, 1.68 and 3.54 mV).

## Still seen, and the second fix
The whole sign-off run with the fix above still lost slow samples 13 and 19: a
point of the sweep failed at a common mode of 0.63 V (walking down) and 1.94 V
(walking up), and ngspice again fell back to a cold operating point that failed.
Sample 13 swept down and back up in steps of 3 mV, without the shunt below,
failed the same way at 0.85 V, so the step size was not the cause. With
`.option rshunt=1e12` the same sweep ran through all 1001 points, and the walk
down and the walk back agreed within 10 nV of offset at every point, so the
curve holds no fold or hysteresis: the failure was in the solver alone. The trim
bench now sets that option, and its servo resistor is 1 kOhm so that the shunt
on outlp moves the offset by no more than 1 nV. Samples 13 and 19 then gave rail
offsets of 1.22 and 1.66 mV.

The openloop bench got the same option, which lowered the failed points at slow
but did not remove them: the cold operating points below a common mode of
1.25 V still fail there, with or without larger iteration limits, more gmin and
source steps, or a smaller gmin. An AC analysis always starts from a cold
operating point, so the sweep of the trim bench does not carry over. That row
stays open at slow.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
