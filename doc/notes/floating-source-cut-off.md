# Floating current source cut off in the hand-over

## What was seen
After the summing stage was resized, the openloop bench at tt gave one point
far from the others: code 127, common mode 0.825 V, unity-gain frequency
0.589 MHz against 0.85 to 0.90 MHz, so ugf_ratio read 1.53 against 1.4. The
loop gain showed a pole-zero pair between 150 and 500 kHz there.

## Cause
With the wider top mirror, gmir sat higher, and M25 (the PMOS of the floating
source, 10u/1u like MPAB) took the whole 12 uA left in the mirror's branch
when the PMOS pair ran at 4x and the DAC pushed its most current into nbot_a.
M26 turned off, fcs became a high-impedance node, and half the signal stopped
there.

## Fix
M25 is 2u/1u, so it carries about 2 uA and M26 stays on down to the 8 uA the
branch keeps at the lower rail. ugf_ratio became 1.15, 1.18 and 1.17 at tt,
slow and fast on 13 common modes and codes 0, 64 and 127.
