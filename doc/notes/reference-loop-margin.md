# Phase margin of the DAC reference loop

## What was seen
The margins of dac_reference's loop had been estimated outside the benches,
at 75 deg at tt, 83 at slow, 68 at fast and 72 at fast_cold, and no bench
opened the loop. Measured in the stability bench, the margins are 7 to 11 deg
lower at every corner, though still well above the 45 deg row.

| Corner | Estimate | Stability bench | Crossover |
|---|---|---|---|
| tt | 75 deg | 64.7 deg | 92 kHz |
| slow | 83 deg | 71.9 deg | 109 kHz |
| fast | 68 deg | 58.1 deg | 74 kHz |
| fast_cold | 72 deg | 60.0 deg | 123 kHz |

The bench figures agree with the cell's own sizing note (65 deg at typical,
58 at fast).

## Cause
The loop runs from vr through the follower XMF to vu, the gates of every DAC
unit (about 27 pF), and back to vr as the current of the 32 reference units.
vr is the high-impedance node with the 3 pF and 156 kOhm compensation, and
the follower's output pole at vu is the second pole. The estimate's source
does not say where it opened the loop or whether it counted the unit gates,
so the difference was not traced further.

## Fix
None needed for the row. The stability bench opens the loop at the gate of
XMF, a pure gate: a copy of the netlist gives XMF its own gate node, a 1 TH
inductor closes the loop at DC, a 1 F capacitor injects the test signal, and
the return ratio is -v(vr)/v(gate) at code 64 and mid-supply, from the same
operating point as the amplifier's own loop. A 1000-fold larger inductor gave
the same margin to 0.01 deg. The DC loop gain is 53 dB at tt.

## Run
`signoff sim signoff/dactrimopamp.toml stability --corner tt --samples 0` on
commit d15bcd1 (pm_deg 58.7, reference_pm_deg 64.7), and the reference part
alone at tt, slow, fast and fast_cold on the same netlists, through a copy of
benches/loop_gain.py that skips the amplifier's points.
