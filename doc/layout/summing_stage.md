# summing_stage layout

![summing_stage](summing_stage.png)

The picture is written by layout/summing_stage.py together with the GDS
(`make layout`). The block is 324.9 um wide and 72.8 um high. Its width is set
by the folding sources: MN9 and MN10 are 160u/8u each, so their 32 fingers of
8 um length make a row of 320 um. The NMOS devices sit in the lower half inside
a ptap ring on vss, and the PMOS devices in the upper half inside one N-well
with an ntap ring on avdd. Both rings span the full width, so every port ends
at the true cell edge. Most of the upper half is free well area. One
thick-oxide area covers both halves.

| Row, bottom to top | Devices along the row, left to right |
|---|---|
| N folding | dummy, MN9 MN10 MN9 MN10 MN9 MN10 MN9 MN10, dummy; MNF; dummy, MN10 MN9 MN10 MN9 MN10 MN9 MN10 MN9, dummy |
| N cascode | M26, dummy, MN11 MN12 MN12 MN11, dummy, MNAB |
| P cascode | M25, dummy, MP7 MP8 MP8 MP7 MP7 MP8 MP8 MP7, dummy, MPAB |
| P mirror | dummy, MP5 MP6 MP6 MP5 MP6 MP5 MP5 MP6 MP6 MP5, dummy, all on one active |

Every name in the table is a unit of two fingers that share the drain in
their middle, except the dummies (one finger each), M25, M26 and MNAB (one
finger) and MPAB (two 5 um fingers). Every finger of the matched devices is
10 um wide, so the schematic's finger counts are kept (MN9 and MN10 ng 16, MP5
and MP6 ng 10, MP7 and MP8 ng 8, MN11 and MN12 ng 4) and LVS compares the
drawn devices with the schematic as it is.

## Matching

The folding row is common-centroid. The left active carries A B A B A B A B
(A is MN9, B is MN10) and the right one the mirror image, with MNF on its own
active in the middle. MNF has 8 um fingers against 10 um, so it cannot share
the actives of MN9 and MN10. Each of the two actives ends in a dummy on both
sides, so no unit of MN9 or MN10 stands at the edge of an active, and the
sources on vss are shared diffusions all along.

The cascodes MN11 and MN12 share no terminal, so each of their units has an
active of its own, in the order A B B A for MN11 and MN12 and A B B A A B B A
for MP7 and MP8. Both orders are mirror images of themselves, which puts the
centroids of each pair on the centre line. The floating source (M25, M26)
stands at the left ends of the cascode rows, next to its branch, and the
class-AB pair (MPAB, MNAB) at the right ends. MPAB is wider than M25, so the P
cascode row is centred on its matched part and not on its outline.

The top mirror has five units of MP5 and five of MP6 on one active, with a
dummy at each end. Ten units cannot be split five and five about a common
centre. The order A B B A B A A B B A leaves the two centroids a fifth of a
unit (1.75 um) apart. A threshold gradient of 1 mV/mm, for example, then
leaves under 2 uV between the two halves.

## Wiring

The scheme is that of input_stage: every diffusion has a Metal1 stub up to a
horizontal Metal2 track of its net above the row, and every gate a poly pad
with contacts and a Metal1 stub down to a track below the row. The rail tracks
end on the tie rings with Via1.

Nets that join rows run on vertical Metal3 spines. The spines come in mirror
pairs about the centre line so that both branches see the same wiring:

| Spines | x | Joins |
|---|---|---|
| nbot_a, nbot_b | -0.8, +0.8 um | folding row to N cascode row |
| ntop_a, ntop_b | -0.8, +0.8 um | P cascode row to mirror row, and up to the top edge |
| gmir, gp | -12.1, +12.1 um | N cascode row to P cascode row (gmir on to the mirror gates, gp on to the top edge) |
| fcs, gn | -12.9, +12.9 um | N cascode row to P cascode row (gn on to the top edge) |
| ifold | 0 | MNF's drain to the gate track of the folding row |

In the folding and mirror rows the a and b tracks lie next to each other, and
the track above them is left empty. Without that gap the b track had the next
net on one side and the a track only the row below it, which gave ntop_b
7 fF more than ntop_a.

## Ports

Every port is a metal line that reaches the cell edge, labelled on its pin
layer.

| Port | Edge | Layer |
|---|---|---|
| avdd | top, centred | Metal2 |
| vss | bottom, centred | Metal2 |
| ntop_a, ntop_b, gp, gn | top | Metal3 |
| nbot_a, ifold, vcn, vabn | left, in the N half | Metal2 |
| vcp, vabp | left, in the P half | Metal2 |
| nbot_b | right, in the N half | Metal2 |

## Checks

The figures are those of `signoff run signoff/summing_stage.toml -j 2` and of
`make rule-check` on this layout.

| Check | Result |
|---|---|
| KLayout DRC, kit deck and maximal rule set | 0 errors |
| LVS (Magic and netgen) | 13 devices and 13 ports match |
| Wiring capacitance, extracted, whole block | 873 fF |
| gp, gn | 21.4 fF, 15.0 fF |
| ntop_a, ntop_b | 37.7 fF, 38.6 fF |
| nbot_a, nbot_b | 74.0 fF, 73.0 fF |
| LU.b, farthest N+ from a substrate tie (rule_check.py) | 15.4 um, limit 20 um |
| Offset of the stage alone, 20 mismatch samples, tt, slow, fast (extracted) | sigma 1.22, 1.32, 1.06 mV; worst 2.27 mV at slow, limit 6.9 mV |
| Transresistance to gp at 10 Hz, tt, slow, fast (extracted) | 74.2, 58.2, 41.0 MOhm |

The capacitance of gp includes its spine over the mirror row to the top edge.
gp and gn are not a mirror pair: gp is the drain of MP8 and faces gmir, gn is
the drain of MN12 and faces fcs.

## Testbench

benches/summing_rt.sp feeds the stage as the input pairs do at mid-supply,
with kit transistors drawing 5 uA from each ntop and feeding 5 uA into each
nbot, and biases it from a 1 uA reference through copies of the bias network's
devices. The output devices of output_stage load gp and gn. The stage alone
has no operating point, since the smallest imbalance of its currents drives gp
to a rail, so an inductor holds gp at the quiescent level vqp of a replica of
XPQ3 in DC and opens at 10 Hz. The current through the inductor, divided by
gm1 = 100 uS, is the offset of the stage referred to the amplifier's input. A
differential test current, a quarter at each of the four nodes, gives the
transresistance.

The decks that `signoff sim signoff/summing_stage.toml summing_rt --samples 0`
writes were also run by ngspice with changes. A differential current of 100 nA added to the test sources (25 nA at
each node) moved the offset by 1.00 mV at tt. Planted one at a time in copies
of the schematic netlist, an open or switched-off MN9, MN10 or MNF, a mirror
half with its gate on the wrong net, MP7's drain left open, MN11's gate on vss,
and MP8 or MN12 with its gate on its drain each gave 90 mV or more at tt, slow
and fast, against the row's limit of 6.9 mV.

## In the whole IP

With this layout listed in signoff/dactrimopamp.toml, the trim and openloop
benches were run at tt without mismatch, on the extracted netlists
(`signoff sim signoff/dactrimopamp.toml BENCH --corner tt --samples 0 -j 2`)
and again with `--schematic`.

| Figure | Extracted | Schematic |
|---|---|---|
| trim: code | 63 | 63 |
| trim: residual offset | 0.0798 mV | 0.0802 mV |
| trim: untrimmed offset | 0.1845 mV | 0.1841 mV |
| trim: DAC step, span | 0.2655 mV, 16.706 mV | 0.2655 mV, 16.707 mV |
| openloop: ugf_ratio | not measured, 3 of 39 points failed | 1.155 |
| openloop: gain_db at mid-supply, code 64 | not measured | 94.40 dB |

The three openloop points that failed are the AC operating points at code 64
with the common mode at 1.375, 1.65 and 1.925 V. The other 36 points agree with
the schematic within 0.01 dB of gain, 0.04% of unity-gain frequency and 0.2
degrees of margin. The note "AC operating points on extracted netlists" has
the cause and a fix that is not applied yet.
