# A bench that printed only a count was not believed

## What was seen
The first 20-sample run of the model bench (`make residual-mc`, commit
9968299) gave code_error = 0 on all 20 samples at tt, and signoff left
model_agreement unmeasured: all samples gave the same value, so nothing showed
that mismatch acted in the bench.

## Cause
code_error is a count that is 0 on most parts. A run in which every sample is
the same part would print the same count, and signoff cannot tell the two
apart from the count alone.

## Fix
The bench also prints the untrimmed offset, the offset in calibration at code
64 and both trim codes of each sample as figures. They differ from sample to
sample (untrimmed offset from -2.76 to 3.04 mV at slow in that run), which shows
that each sample is its own part. The row still judges code_error alone.
