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

## Side effect, and its fix
Without its cascode the NMOS leg of the PMOS reference sits at 2.4 V instead of
0.3 V and passed 15% more current, so every PMOS mirror did too. At the lower
rail, where the branch under the class-AB control carries only 10 uA, that moved
the unity-gain frequency from 0.86 MHz to 0.65 MHz (openloop bench, tt, no
mismatch) and the ratio over the common mode to 1.57. The leg's NMOS is now
2.3 um long instead of 2 um, which brings its current back to 1 uA at typical;
the lower-rail figure came back to 0.85 MHz and the ratio to 1.16. This fix holds
at typical only, and the corners still have to show it.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
