# level_down read high while avdd was absent

## What was seen
A microcontroller may raise en before it turns avdd on. With dvdd up and avdd
at 0 V, both level_down copies drove their outputs to dvdd, so the logic saw
bias_ok and a comparator that always said "offset still positive". A search
with en high then latched code 127 and raised ready with no amplifier behind
it. The cell bench, with avdd set to 0 V and en, en_n and a at 0 V as their
own avdd sources leave them, read y at 1.2 V at tt, 1.08 V at slow and 1.32 V
at fast on the old cell.

## Cause
The cell was an avdd inverter (gated by en and en_n) followed by a single
dvdd inverter. Without avdd the inner node x can only sit near 0 V, and an
inverter on dvdd turns that into a high output. Every node of the avdd side
is low when avdd is absent, so any cell that ends in one inverter on dvdd
reads high then.

## Fix
A second avdd inverter (M8, M9) makes xb, which follows a and is low while
avdd is absent, and two dvdd inverters follow it (M6 and M7, then M10 and
M11), so y also follows a and reads low without avdd. With en low, x is held
at avdd as before, xb is low and y is low. Every node of the chain sits at a
rail in run, so the cell draws no static current there.

M8 and M9 are 2 um long. At 0.4 um the avdd current of the comparator copy
with out at mid-supply rose from 29.7 to 79.4 uA at fast, since the new
inverter sat at its own threshold; at 2 um it is 36.0 uA, and 22.8 uA at tt
as before. The output inverter was first drawn in thin oxide, which made every
operating point of the model bench go through gmin stepping (13 s against
3.4 s for the first one at tt); in thick oxide, sized as M6 and M7, the
operating points converge directly again.

The threshold moved from 1.64 to 1.59 V at tt, since it is now set where x
crosses the threshold of M8 and M9 rather than that of the dvdd inverter. At
the amplifier's open-loop gain of more than 90 dB that is a few uV at the
input.

| Figure (cell bench) | Old tt | New tt | New slow | New fast |
|---|---|---|---|---|
| y with avdd at 0 V | 1.2 V | 0.6 nV | 6 pV | 1.2 uV |
| threshold | 1.640 V | 1.592 V | 1.393 V | 1.808 V |
| delay rise / fall, full swing | 1.74 / 0.81 ns | 2.01 / 2.71 ns | 2.39 / 3.36 ns | 2.16 / 2.52 ns |
| delay rise / fall, 50 mV overdrive | 5.66 / 1.72 ns | 5.25 / 5.68 ns | 5.68 / 6.13 ns | 5.41 / 5.89 ns |
| avdd current, enabled, a at mid-supply | 22.8 uA | 22.8 uA | 14.7 uA | 36.0 uA |

## Run
benches/cells/level_down.sp on commit ccdabbc, which now also prints
y_avdd_off_v, run as `make cell-benches` does at tt and on copies set to
mos_ss, 3.0 V, 1.08 V, -40 C and mos_ff, 3.6 V, 1.32 V, 125 C. The old column
is the cell of commit 4d0eb31. The startup bench shows the fix in the whole IP
(note: start-up bench from 0 V).
