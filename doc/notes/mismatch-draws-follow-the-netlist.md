# The same sample number is a different part in each bench

## What was seen
`make calibration` was first pointed at the two samples of the draw
`--seed 3`, because the offset bench gave them 0.45 and 3.38 mV of untrimmed
offset at tt, so their codes should have landed near 66 and 77. The calibration
transients of those samples ended on codes 65 and 67 (commit 9968299). In the
sign-off run of commit 9d7b32f, likewise, trim sample 3 at tt searched to code 71
while calibration sample 3 at tt ended on 66.

## Cause
signoff gives every run of a sample the same seed, but ngspice draws the
mismatch of each device in netlist order. The calibration deck holds the input
switches, the divider, both level_down copies and the logic around the same
amplifier, so the draws fall on other devices and the amplifier is another
part. A sample number names a part only within one netlist.

## Fix
The model bench measures the untrimmed offset, the DAC weights, the half-unit
shift and the comparator on the same netlist and in the same ngspice run as its
transistor search, so the model and the search see one part. The sample that
`make calibration` runs was chosen from calibration transients themselves:
at tt the draws `--seed 1` to `--seed 4` ended on codes 60 and 71, 75 and 66,
65 and 67, and 69 and 62, and `--seed 2` was kept for its sample 20001 at code
75.
