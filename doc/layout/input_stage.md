# input_stage layout

![input_stage](input_stage.png)

The picture is written by layout/input_stage.py together with the GDS
(`make layout`). The block is 40.9 um wide and 64.1 um high. The NMOS devices sit
in the lower half inside a ptap ring on vss, and the PMOS devices in the upper
half inside one N-well with an ntap ring on avdd. One thick-oxide area covers
both halves. Each half has three rows, with the pairs next to the gap between
the halves, the tails next to the pairs and the 1:3 mirrors against the rails:

| Row, bottom to top | Devices along the row, left to right |
|---|---|
| N mirror | dummy, MNM3, then on a second active MNM1, MNM3, MNM3, dummy |
| N tail | dummy, ten MNT units, dummy, all on one active |
| N pair | dummy, MRN half, MN1 MN2 MN2 MN1, MRN half, dummy |
| P pair | dummy, MRP half, MP1 MP2 MP2 MP1, MRP half, dummy |
| P tail | dummy, ten MPT units, dummy, all on one active |
| P mirror | dummy, MPM3, then on a second active MPM1, MPM3, MPM3, dummy |

## Matching

Each pair is one four-finger PCell in the order ABBA. The two sources of the
pair are shared diffusions between an A and a B finger, and the middle diffusion
is the drain of B, so both devices have one finger on each side of the common
centroid. The two halves of the current switch (MRN, MRP) and the dummies stand
on their own actives at both ends, so the outer pair fingers see the same
neighbours. The tail units share one active with alternating source and drain,
and the dummy fingers at the ends share the rail diffusion, so every terminal of
a dummy is on the rail and LVS drops it.

A mirror of four equal units cannot put its single unit at the exact centre.
MNM1 and MPM1 sit in the second place of four, next to the middle, which leaves
the centroid of the three output units 1.3 um from the input unit. The input
unit needs its own drain, so its active is split from the first output unit.
The mirror ratio only sets how far the current of the remaining pair rises near
a rail, and there the gm ratio has margin (1.25 against 1.4).

## Wiring

Every diffusion has a Metal1 stub up to a horizontal Metal2 track of its net
above the row, and every gate a poly pad with contacts and a Metal1 stub down to
a track below the row. The rail tracks end on the tie rings with Via1. Nets shared
by rows (cs_n, cs_p, in_p, in_n on the left, dpm and dnm on the right) run on
vertical Metal3 lines outside the rings. The rings carry Metal1 only, so the
Metal2 tracks cross them freely.

## Ports

Every port is a Metal2 track that reaches the cell edge, labelled on Metal2 pin
(10/2).

| Port | Edge |
|---|---|
| avdd | top, centred |
| vss | bottom, centred |
| in_p, in_n, vrn, vbn | left, in the N half |
| vrp, vbp | left, in the P half |
| ntop_a, ntop_b | right, in the N half |
| nbot_a, nbot_b | right, in the P half |

## Checks

The figures are those of `signoff run signoff/input_stage.toml -j 2` and of
`make rule-check` on this layout.

| Check | Result |
|---|---|
| KLayout DRC, kit deck and maximal rule set | 0 errors |
| LVS (Magic and netgen) | 12 devices and 12 ports match |
| Wiring capacitance, extracted | 187 fF |
| LU.b, farthest N+ from a substrate tie (rule_check.py) | 12.1 um, limit 20 um |
| gm ratio over the common mode, tt, slow, fast (extracted) | 1.246, 1.226, 1.247, limit 1.4 |
| gmN + gmP at mid-supply, tt, slow, fast (extracted) | 96.9, 105.8, 83.7 uS |
