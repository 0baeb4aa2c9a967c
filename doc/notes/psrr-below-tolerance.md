# PSRR below the solver's tolerance

## What was seen
The first psrr bench moved avdd by 0.1 V between two operating points and read
a 6 nV change at the output.

## Cause
That change is far below ngspice's voltage tolerance (1 uV), so the difference of
two operating points cannot resolve it.

## Fix
The bench now drives avdd with a small signal and reads the output at 0.1 Hz in
an AC analysis, which is linear and has no such floor. Both gave about 124 dB on
the nominal circuit, which has no mismatch to turn supply changes into offset.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
