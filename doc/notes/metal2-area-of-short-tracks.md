# Metal2 area of a track with one tap

## What was seen
The first `signoff run signoff/summing_stage.toml --only drc,lvs,pex -j 2`
passed LVS and failed DRC with one M2.d error (Metal2 area under 0.144 um²)
at (0, 15.15).

## Cause
The ifold track above the folding row has a single tap, MNF's drain, and the
Metal3 spine that joins it to the gates lies at the same x. The track then
shrinks to a square of its own width, 0.3 um by 0.3 um, which is 0.09 um².

## Fix
layout/summing_stage.py widens every track shorter than 0.5 um to 0.5 um
about its centre (0.24 um²). The next run gave 0 DRC errors.
