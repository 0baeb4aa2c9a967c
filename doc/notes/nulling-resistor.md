# Phase margin at fast and cold

## What was seen
The stability bench gave a least phase margin of 52.2 deg at fast_cold (ff,
3.6 V, -40 C), at code 0 with the input common mode at 2.7 V, against 57.8 to
59.2 deg at tt, slow and fast. The limit is 50 deg, so there was little left
for the wire loads and the layout.

## Cause
At that point the output pole, about 1.35 MHz, sits only 1.4 times above the
crossover at 0.98 MHz. The Miller switches put 0.7 to 3 kOhm in series with
each capacitor, which is little more than 1/gm of the output devices, so the
zero they make lies far above the crossover and gains only about 2 deg.

## Fix
RZ1 and RZ2, an rppd of 1u x 23u each, in series with the Miller capacitors
CM1 and CM2. Each is 6.0 kOhm at typical and 5.3 kOhm at bcs and -40 C, and
with the switch's Ron it moves the zero down near the output pole (about
3 MHz at fast_cold). The resistor is placed between the capacitor and its
switch, so gp and out keep the loads they had. It is straight, so the layout
needs no bend, which the kit's LVS deck would read as a longer resistor. The
quiescent current does not change.

We sized it with scratch runs at codes 0, 64 and 127 and five common modes
(0.05, 1.0, 2.0, 2.7 and 3.0 V, and 3.55 V at fast), with the resistor added
to the netlists of commit 4d0eb31, before the wire loads. The least margin
rises steadily with the resistor:

| rppd length | R at typical | tt | slow | fast | fast_cold |
|---|---|---|---|---|---|
| 11.3 um | 3.0 kOhm | 67.6 | 68.4 | | 60.4 |
| 15.1 um | 4.0 kOhm | 70.0 | 71.4 | 66.2 | 62.9 |
| 19.0 um | 5.0 kOhm | 72.4 | 74.3 | 68.1 | 65.5 |
| 22.8 um | 6.0 kOhm | 74.7 | 77.1 | 70.0 | 68.0 |
| 26.7 um | 7.0 kOhm | 77.1 | 80.0 | 72.0 | 70.5 |
| 30.5 um | 8.0 kOhm | 79.3 | 82.7 | | 72.9 |

A larger resistor moves the zero toward the crossover, raises the
unity-gain frequency and leaves a slow pole-zero doublet in the closed loop.
6 kOhm keeps the zero about three times above the crossover at every corner
and still holds 68 deg at fast_cold, where the bcs corner takes 10 % off the
resistor. The loop gain at fast_cold then falls below -50 dB before its phase
reaches -180 deg.

## Runs
The stability bench over every common mode and codes 0, 64 and 127, with the
wire loads of the floor plan in place (`signoff sim
signoff/dactrimopamp.toml stability --corner tt,slow,fast,fast_cold
--samples 0 -j 3`, commit 7c21f21). The figures before the fix are from the
sign-off run of commit c6f6f4c, and fast_cold again from the same bench on
commit 4d0eb31.

| Corner | Before | After | Where (code, common mode) | Crossover | Run time |
|---|---|---|---|---|---|
| tt | 58.7 | 74.0 | 0, 2.4 V | 0.78 MHz | 600 s |
| slow | 59.2 | 77.1 | 0, 2.0 V | 0.78 MHz | 260 s |
| fast | 57.8 | 69.9 | 0, 2.8 V | 0.74 MHz | 270 s |
| fast_cold | 52.2 | 67.9 | 0, 2.7 V | 0.99 MHz | 280 s |

Margins are in degrees. Each corner ran on one core, three at a time, so its
run time is about its CPU time. The two mismatch samples at fast_cold (`--samples
2`, with the resistors' own mismatch) gave 69.8 and 69.2 deg, and the
crossings ss_bcs and fast_hot_low of the crossings configuration, where the
rppd sits at bcs, gave 69.1 deg (code 0, 2.0 V) and 70.3 deg (code 0, 2.2 V),
all on the same commit.

The other benches that the change could move were run once each on the same
commit, at tt unless the row says otherwise, with the sign-off run of commit
f497144 beside them:

| Bench | Figure | Now | Before |
|---|---|---|---|
| openloop, fast | ugf_ratio | 1.175 | 1.151 to 1.175 over the corners |
| openloop, fast | dc_gain | 91.0 dB | 91.0 dB |
| openloop, fast | ugf at mid-supply | 0.641 MHz | |
| swing, tt | headroom high, low (125 C) | 31.1, 15.4 mV | |
| quiescent, tt | iq_ua | 162.67 uA | 162.67 uA |
| calibration, tt, three samples | residual_offset_mv | 0.007 to 0.049 mV | 0.021 to 0.076 mV |
| calibration, tt, three samples | settle_us | 132.08 to 132.58 us | 132.33 to 132.9 us (tt, slow, fast) |

The calibration does not see the resistors, because the Miller branches are
open during the search.
