# Comparator bench read the balance with its own offset applied

## What was seen
The first comparator runs put the DC balance at -0.95 mV, while the trim
bench's search at the same code saw about +0.05 mV, and every bisection ended
at the edge of its range.

## Cause
eprev, which adds 1 mV before the reset so that a decision starts from a
rail, is driven by a PWL that is 1 at time zero, so the DC sweep for the
balance ran with 1 mV added.

## Fix
The bench sets eprev's gain to zero for the DC sweeps and back for each
transient. The balance then read +0.05 mV at tt.
