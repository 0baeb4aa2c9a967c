# Folding sources at the edge of saturation

## What was seen
In the first operating point the NMOS folding source MN9 had 0.167 V across it
with a Vdsat of 0.165 V, and the PMOS mirror MP5 had 0.218 V with a Vdsat of
0.234 V, in triode.

## Cause
The diodes that make vcn and vcp were too strong, so the cascodes put too little
voltage under themselves.

## Fix
Longer diodes: 14 um for vcn and 7 um for vcp. The folding nodes now sit at
0.33 V (nbot) and 2.90 V (ntop) at typical.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.
