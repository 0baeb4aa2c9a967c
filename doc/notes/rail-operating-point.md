# Operating point taken cold at a rail

## What was seen
In the trim bench the offset at the lower rail read 820 mV, and the bench took
5 minutes. The operating point with the common mode at exactly 0 V failed gmin
and source stepping, and ngspice fell back to a transient operating point, which
with the servo's 1 F capacitor is both slow and wrong.

## Cause
The code lines of the trim bench are behavioural sources that compute each bit
from a code number. Source stepping does not ramp them, and with the servo loop
closed the solver found no way in at the rail. From mid-supply, a sweep of the
common mode to the rail converged at every point (offset -0.25 mV at 0 V).

## Fix
The trim bench reaches each rail by a DC sweep from mid-supply in 30 steps and
reads the last point. The AC benches set their code lines from plain voltage
sources, with which the cold operating point at the rail converges.
