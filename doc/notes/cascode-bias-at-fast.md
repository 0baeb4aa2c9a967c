# Cascodes out of saturation at the fast corner

## What was seen
The first circuit's DC gain was 78.8 dB at tt but 63.8 dB at fast, and at the
upper common mode at fast it fell to 52 dB. The margins bench showed the PMOS
cascode MP8 at -83 mV (Vds below Vdsat) and MN11 at +2 mV at fast, mid-supply.

## Cause
Each output gate sits one Vgs from its rail, and the folding source and its
cascode must share that Vgs. At ff, 125 C the output PMOS (60u/0.5u) had only
0.61 V of Vsg. The cascode gates came from long diodes (1u/14u and 1u/7u),
whose Vgs rises with temperature faster than the cascodes' own, so at fast
they pushed the folding nodes up against the gates.

## Fix
Wider cascodes (80u/1u and 40u/1u, Vdsat about 0.15 V), an output PMOS of
80u/1u (0.71 V of Vsg at fast for 0.18 less gm), and dense short diodes for
vcn and vcp (0.3u/4u and 0.3u/1.9u) that track the cascodes. The margins
bench then kept every folding device and cascode at least 47 mV in
saturation at tt, slow and fast, at mid-supply and both rails, and the
openloop bench gave 94.4, 91.3 and 91.1 dB at mid-supply (tt, slow, fast)
(`signoff sim signoff/dactrimopamp.toml margins|openloop --corner ...`, on
the netlists that the commit adding this note lands).
