# Operating points: Newton from 0 V fails on the whole amplifier

## What was seen
Every operating point of the whole amplifier, in run or in calibration, at
every corner, failed Newton in ngspice's 100 first iterations and went through
dynamic gmin stepping: about 4000 iterations, 12 s at tt with the DAC of
116 devices and 45 s with one instance a unit. A trim-bench sample has 25
operating points. Source stepping failed; larger gmin factors, more Newton
iterations (itl1=500, 2000) and the transient operating point did not help.

## Cause
Newton starts every node at 0 V. Three things were found by adding and
removing guesses on copies of the trim deck:
- The long stacks (DAC rows, bias_ok stack) and the bias network need guesses
  near their solution; with them and without the rest it still failed.
- The level shifters are latches. Guessed in the state of run at code 64, the
  ones that a bench sets the other way (cal, code bits) make Newton fail; not
  guessed at all, they make it fail at ss, -40 C and 1.08 V.
- ngspice dropped the guesses that stood before the instance lines in the
  deck: the same guesses failed at the top of the deck and converged in 14
  iterations at its end.

## Fix
`make nodesets` runs benches/nodesets.sp at tt, slow and fast and
scripts/write_nodesets.py types out benches/nodesets.inc: a guess for every
node except the control lines, picked by the supply of the corner, and for the
level shifters a guess in the state that run_mode.inc's parameters s_cal and
s_c6 to s_c0 set. DC benches move cal and the code with `alterparam` and
`reset`, so that the guesses follow, and include nodesets.inc after their last
element. A reset re-reads the deck with the same seed: the offset at code 64
came back to the same value after two other codes (1.499185 V in both).

Result, trim bench, `signoff sim signoff/dactrimopamp.toml trim --corner
slow,tt,fast --samples 2 -j 6`: no gmin stepping in any of the six samples,
43 s in all, and the same figures to five digits as with gmin
stepping.

The guesses only decide where Newton starts; the figures are the converged
solution. They could hide a bias that does not start from 0 V, so the start-up
is judged by the transient benches (calibration, quiescent), which use none.

## Later
The first sign-off run with the guesses (commit c6f6f4c) lost the swing and
psrr rows: those benches have no node cm and other names at the top, ngspice
warned of each missing node and then stopped with ".nodeset syntax error".
They no longer include nodesets.inc (commit 4852299), and `signoff sim
signoff/dactrimopamp.toml swing psrr` on that commit gave 34.7 and 16.2 mV of
headroom and at least 93.7 dB of PSRR.

The guesses are picked by supply only. At a crossing whose temperature differs
from that of the corner of its supply they miss: `signoff sim
signoff/crossings/crossings.toml trim --corner fast_cold --samples 4` on commit
4852299 (ff, 3.6 V, -40 C, against guesses from fast at 125 C) fell back to gmin
stepping in 17 to 25 of the 25 operating points of each sample and took 5 to
6 minutes a sample, with no failed analysis. No row of the sign-off runs there
with the trim bench; guesses for each temperature are not built.
