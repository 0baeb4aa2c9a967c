# Cold operating points failed on the extracted input stage at slow

## What was seen
With input_stage and summing_stage both extracted, the offset and trim
benches at slow lost most mismatch samples: the first operating point failed
gmin and source stepping and the transient fallback, or landed in a false
state (trim read 417 mV steps). With the schematics, or with either block
alone extracted, or without mismatch, every sample converged.

## Cause
Magic's netlist gives every finger its own instance, so every finger gets its
own mismatch draw. The statistics are the same, but on those samples Newton
found no way in at -40 C. Removing the dummies, the junction areas, the
parasitic capacitors, the servo's capacitor, or changing iteration limits,
gmin or the solver did not help; merging each device's fingers did.

## Fix
layout/merge_fingers.py merges the fingers that share drain, gate, source,
body, model and length into one device with their summed width and junction
areas, and keeps every capacitor. signoff simulates that netlist (the cells'
`extracted` key) in the benches of the whole IP; the blocks' own
configurations still use Magic's. The mismatch of a merged device follows the
kit's area scaling, as the schematic's does; the kit's 3 nm width term then
counts once a device instead of once a finger. The offset bench then
converged on 8 of 8 samples at slow and the trim bench on 4 of 4
(`signoff sim signoff/dactrimopamp.toml offset|trim --corner slow`).

The op-based benches' servo also lost its 1 F capacitor, since a DC analysis
needs none and the transient operating point that ngspice falls back on could
not settle the loop with it.
