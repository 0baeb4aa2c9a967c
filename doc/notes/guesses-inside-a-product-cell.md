# Initial guesses inside a product cell

## What was seen
dac_reference carried 36 `.nodeset` lines in a code block of its schematic,
so they went into its netlist and into every deck and every extracted or
mismatch netlist that used the cell. A guess in a product cell is not part of
the circuit: it travels into a customer's simulation, where it can steer the
operating point of a self-biased loop away from a state that the circuit
itself would reach, and a bench that starts from it no longer shows that the
reference starts on its own.

## Cause
The guesses were added when the reference was drawn, because its first
operating points needed gmin stepping (about a minute each at the time). They
were never moved once benches/nodesets.inc came to guess every node of the
DC benches, the reference's included.

## Fix
The code block is gone and the cell carries no guess. Each bench that used
the cell was run at tt without mismatch, with and without it:

| Bench | With the cell's guesses | Without | Guesses of its own |
|---|---|---|---|
| trim | code 63, 0.0791 mV, no gmin stepping | the same | benches/nodesets.inc |
| model | codes 63 and 63, no gmin stepping | the same | benches/nodesets.inc |
| quiescent | 162.67 uA | the same | none, a transient from 0 V |
| loop-gain sweep at code 64 | 46 s, gmin stepping at its first point | 29 s, the same | the sweep's own solution |
| nodesets, slow | gmin stepping, 101 s | failed, also the transient operating point | the cell's old guesses, now in benches/nodesets.sp |
| swing, tt at -40 C | 21.13 and 8.54 mV of headroom, 220 s | operating point failed | the same guesses, in benches/reference_guesses.inc |
| psrr | | 107.68 dB at tt (slow stopped unfinished) | benches/reference_guesses.inc |

benches/nodesets.inc already held the reference's nodes, since it is written
from an operating point of the whole amplifier, so it was not regenerated.
The bench that writes it, benches/nodesets.sp, starts cold and lost its
operating point at slow without the cell's guesses, so the same 41 guesses
now stand in that deck, on the reference's nodes under xdut; with them it
converged at slow as before (tt and fast converged without them). The swing
and psrr benches cannot include nodesets.inc (note: initial guesses for nodes
a deck lacks), and swing lost its first operating point at tt, -40 C without
the cell's guesses. Both now include benches/reference_guesses.inc, the same
guesses on the reference's nodes inside dactrimopamp_analog, and gave the
figures of the old netlist: 21.13 and 8.54 mV at tt, -40 C, and over every
corner and temperature at most 34.70 and 16.16 mV of headroom and at least
96.4 dB of PSRR.
The slower model bench seen at first (every operating point through gmin
stepping) came from the thin-oxide output inverter of the new level_down, not
from the guesses (note: level_down read high while avdd was absent). The
calibration transient, which starts from its own operating point with en low,
gave on the two samples of `make calibration` codes 75 and 66, residual
offsets of 0.101 and 0.109 mV, settling at 132.46 and 132.48 us and its
reference start-up at 9.7 and 10.0 us, the codes of the README's run. The
startup bench uses no guesses at all (note: start-up bench from 0 V).

## Run
Trim, model and quiescent (`signoff sim signoff/dactrimopamp.toml quiescent
trim model --corner tt --samples 0 -j 3`) on commit 4d0eb31 and on the same
tree with the code block removed (and a first form of the level_down change), model and quiescent again on commit
d15bcd1; the sweep deck of the loop-gain bench at tt on both netlists; `make
calibration` (tt, samples 20001 and 20002) on commit d15bcd1; `signoff sim
signoff/dactrimopamp.toml nodesets --corner tt,slow,fast --samples 0` on
commit 373c7c5, and at slow again with the guesses in the deck; swing at
tt, -40 C on commit 373c7c5 with and without the cell's guesses, and
`signoff sim signoff/dactrimopamp.toml swing psrr --corner tt,slow,fast
--samples 0 -j 3` on commit 575f039.
