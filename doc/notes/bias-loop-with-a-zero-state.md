# Bias network with a zero-current state

## What was seen
On some mismatch samples of the trim bench (tt, sample 2) every operating point
after the search failed gmin and source stepping, fell back to a transient
operating point and gave garbage (820 mV at the rail), and the run took minutes.

## Cause
The legs that made vbp and vcp had NMOS cascodes with their gates on vcn, and vcn
was made by a PMOS leg biased from vbp and vcp. That is a self-biased loop, and
all three at zero current is a second solution. The solver found its way to it,
or could not decide between the two.

## Fix
The legs for vbp and vcp have no cascode now. They hang on the ibias mirror alone,
and vcn follows from them, so the only loop left goes through ibias, which forces
current into it. Sample 2 then converged at every point (code 59, residual
0.068 mV).
