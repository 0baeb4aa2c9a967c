# AC operating points on extracted netlists

## What was seen
Once summing_stage was simulated from its extracted netlist, `signoff sim
signoff/dactrimopamp.toml openloop --corner tt --samples 0 -j 2` gave no
figures: 3 of its 39 AC analyses (code 64, common mode 1.375, 1.65 and
1.925 V) found no operating point. Newton, gmin stepping, source stepping and
the transient operating point all failed, with every node at NaN, and the run
took 6 minutes instead of about 1. With `--schematic` every point converged
(ugf_ratio 1.155, gain 94.40 dB at mid-supply). The other 36 points agreed
with the schematic within 0.01 dB of gain, 0.04% of unity-gain frequency and
0.2 degrees of margin, and the DC sweeps that feed the .nodeset lines ran
through.

## Cause
The operating point that each AC analysis starts from the .nodeset lines is
on the edge of what Newton reaches in ngspice's default 100 iterations
(itl1). The extracted capacitors add entries to the matrix, with no value in
DC, and so change the pivot order of the Sparse solver. On the point at
1.65 V, deleting a single 69 aF coupling capacitor (fcs to ntop_a) was enough
to make it converge, and so was `.options pivrel=0.1`. With KLU in place of
Sparse these three points converged and four others failed. The trouble lies
in the numerics of the solver and not in the extracted circuit.

## Fix
`.options itl1=1000` made the point at 1.65 V converge at once. The same
value in the [spice] options of a scratch copy of the project made all 39
points converge in the same openloop run: ugf_ratio 1.1549, gain 94.40 dB and
unity-gain frequency 0.7933 MHz at mid-supply, against 1.1551, 94.40 dB and
0.7935 MHz on the schematic. It is not applied yet. In signoff/dactrimopamp.toml
it would reach every bench of the IP, so it belongs in the AC decks of the
loop-gain bench, or in the shared options once the other benches have been
run with it. Until then the row ugf_ratio at tt stands in signoff/pending.
