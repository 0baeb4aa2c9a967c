# A failed analysis read as the one before it

## What was seen
At slow, one common mode of the openloop bench printed exactly the unity-gain
frequency and gain of the point before it (code 0 at 0 V gave the figures of
code 64 at 3 V). Its AC analysis had failed at the operating point.

## Cause
When an analysis fails, ngspice makes no new plot, and the plot of the last
analysis that worked stays current. The measures and vector reads that follow
then read that plot without complaint. A sentinel set after the analysis does
not help, as it lands in the same old plot. The same hole was open in the trim,
swing and dac_review benches after each operating point, and a sentinel of 0 in
swing would have printed a headroom of 0 mV, which passes.

## Fix
Every analysis after the first now starts with `destroy all`. A failed one then
leaves only the const plot, where no node voltage exists, so the read that
follows fails and a counter of failed analyses goes up; the figures are printed
only when that counter is 0. A DC sweep cut short counts as failed by its
length. Sentinels that remain (quiescent, stability, calibration) were changed
to values no real measurement can give, and each figure that depends on two
measures is printed only when both were found. A run of the trim deck at tt
with its second sweep pointed at a source that does not exist printed
failed_analyses = 1 and no figures.

## Run
The run behind this figure was recorded by bench only, not by corner and
commit, and the bench has changed since, so it cannot be rerun as it was.
