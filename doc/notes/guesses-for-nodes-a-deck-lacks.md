# Initial guesses for nodes that a deck does not have

## What was seen
The first noise deck of the model bench stopped before any analysis with
".nodeset syntax error" on `.nodeset v(cm)=1.65`, after warnings about
nodesets on non-existent nodes.

## Cause
benches/nodesets.inc names the nodes of the DC benches (cm, inn and the
amplifier inside xdut). The noise deck called the amplifier's inputs in_p and
in_n, as the comparator bench does, so cm and inn did not exist there and
ngspice refused the guesses.

## Fix
The noise deck names the amplifier's inputs cm and inn, so every guess finds
its node and the operating point starts from the same guesses as in the DC
benches.

The comparator bench met the same error later: it named the amplifier's
inputs in_p and in_n, so the guesses on cm and inn stopped it before any
analysis, and its figures went stale unnoticed. Its inputs are now cm and
inn too; the bench ran at tt, slow, fast and fast_cold on commit c956e69
(design review, finding 28).
