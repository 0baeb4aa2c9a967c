# Comparator bench started from a DC operating point

## What was seen
With its previous decision made by holding 1 mV for the first microsecond,
the comparator bench gave +0.53 mV coming from the lower rail and -0.88 mV
coming from the upper rail at tt, against a 0.05 mV budget. Removing the
load left that unchanged; shrinking the Miller capacitors to 5u x 5u brought
it to +0.008 and -0.015 mV.

## Cause
The bench's transient began from a DC operating point taken with rst low and
the input 1 mV off, so the output was at a rail and the open Miller
capacitors' plates, which have no DC path, sat wherever the solver left
them. Their charge then leaked through the Sm junctions into gp and gn during
the decision measured. A real calibration never reaches that state: it
starts with a 16 us settle slot with rst high, and every decision starts
from a reset.

## Fix
The bench starts with rst high and runs two full previous decisions of the
same sign, each a 16 us slot with its reset cycle, before the one it
measures. The threshold then read 0.012 mV at tt on commit 4c68298's
schematics, and 0.018 mV at slow and 0.020 mV at fast on commit 4a2aa6f
(`signoff sim signoff/dactrimopamp.toml comparator --corner ...`); with five
previous decisions at tt it was the same to 1 uV.
