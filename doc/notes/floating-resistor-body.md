# Floating resistor body stopped every operating point

## What was seen
The first openloop and calibration runs on the whole analog part failed their
operating point at every common mode, with gmin and source stepping failing and
the transient operating point giving up on a too small time step.

## Cause
The rhigh resistors of mid_divider kept the symbol's default body, sub!. In a
subcircuit that is a local node with nothing else on it, so the resistor's
substrate network floated.

## Fix
The body of both resistors is vss. The operating point then converged in 4.6 s.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
