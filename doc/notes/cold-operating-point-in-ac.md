# AC analyses could not start near the rails at slow

## What was seen
The openloop bench gave no value at slow: every operating point with the
common mode below 1.25 V failed gmin and source stepping, then the transient
operating point. A DC sweep from mid-supply reached the same points without
trouble.

## Cause
An AC analysis always starts from a cold operating point, and with the nine
level shifters' latches and the bias network at -40 C Newton found no way in.
ngspice gives an AC analysis no way to start from a DC sweep's solution.

## Fix
The loop-gain bench (benches/loop_gain.py) runs the DC sweeps first and hands
each point's solution to its AC analysis as .nodeset lines for every circuit
node. With every node set, the operating point at 0.9 V converged at once;
with the bias network's or the input stage's nodes alone it still failed. The
sweep steps are 12.5 mV: with 25 mV one sweep at slow stopped one point short
of 0 V.
