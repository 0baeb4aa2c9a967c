# Miller capacitors three times too large

## What was seen
The first open-loop run gave a unity-gain frequency of 0.55 MHz against 1 MHz.

## Cause
Each Miller capacitor was five cap_cmim of 40 um by 40 um, taken at the wrong area
density: 12 pF each, not 8 pF.

## Fix
One cap_cmim of 73 um by 73 um each (8 pF). The unity-gain frequency at mid-supply
is now 0.82 MHz, with gm1 at 97 uS.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
