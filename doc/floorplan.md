# Floor plan

Only input_stage and summing_stage are drawn so far. This plan places every
cell of dactrimopamp at a rough size, so that the nets between cells can be
given estimated wire loads before the top level is drawn. Signal flows from
left to right along the bottom row (input switches, input stage, summing
stage, output stage). The trim DAC sits above the summing stage, whose
summing nodes it feeds, and the DAC reference sits above the output stage.
The level shifters form one row along the top edge of the DAC, under the
search logic, so that the control lines from the logic stay short and the
avdd-level lines fan out downwards.

```
 y (um)
 315 .                 +-------------+
     .                 | trim_search |
 245 .                 +-------------+
 235 .  [dn]   [level_up x9     ][dn]
 220 . [bias_ ]                         +----------------+
 210 . network] +-------------------+   |                |
     .          |     trim_dac      |   | dac_reference  |
  85 .          +-------------------+   |                |
     . [mid]                            +----------------+ 120
  73 .          +-------------------+   +----------------+ 110
     . [sw][input|  summing_stage   |   |  output_stage  |
   0 .     stage]+------------------+   +----------------+
       0       96 110              435 450              630   x (um)
```

The sketch is not to scale. The two level shifters down ([dn]) are placed
apart: the one for bias_ok beside the bias network, the one for cmp at the
end of the row of level shifters up.

## Cells

Positions are lower-left corners, in um, with x to the right and y up. The
two drawn blocks keep their drawn sizes (build/layout after `make all`). The
others are estimates from their devices: about five to seven times the summed
gate area for the transistors, which is what the two drawn blocks took, plus
the area of each MIM capacitor and resistor.

| Cell | Place | Size | Size from |
|---|---|---|---|
| input_switches | 0, 0 | 25 x 20 | estimate, eight small switches |
| mid_divider | 0, 30 | 50 x 45 | its cap_cmim of 36.5 um and two rppd |
| input_stage | 55, 0 | 41 x 64 | drawn, 40.94 x 64.10 |
| bias_network | 40, 85 | 60 x 50 | estimate, 44 devices |
| level_down (bias_ok) | 40, 140 | 17 x 15 | estimate |
| summing_stage | 110, 0 | 325 x 73 | drawn, 324.94 x 72.80 |
| trim_dac | 110, 85 | 325 x 125 | estimate, 8,050 um² of gate |
| level_up x9 | 110, 220 | 180 x 15 | estimate, 20 x 15 each |
| level_down (cmp) | 290, 220 | 17 x 15 | estimate |
| trim_search | 150, 245 | 70 x 70 | estimate, standard cells at the flow's 35 % utilisation |
| output_stage | 450, 0 | 180 x 110 | two cap_cmim of 80 um, side by side |
| dac_reference | 450, 120 | 160 x 130 | 2,900 um² of gate, a cap_cmim of 45 um, rppd of 152 and 300 um |

The whole IP then takes about 630 x 315 um.

Most routes run in two channels. The lower one, 12 um high between the
summing stage and the DAC, takes the output-stage gates (gp, gn), the folding
nodes ntop_a and ntop_b to the top of the summing stage, vqp and vqn, and
nbot_b on its way round to the right-hand edge of the summing stage. The upper
one, between the DAC and the level shifters, takes cal, rst and the bias lines
that go to the DAC reference. A gap of 15 um between the summing stage and the
output stage carries the lines that go down to the output stage.

## Wire loads

Each net between cells is given a plain capacitor to vss at the level where
the net is seen whole. Its value is the route's length times the capacitance
per um of its kind of track:

| Track | Capacitance | Used for |
|---|---|---|
| Metal2, 0.2 um, alone | 0.073 fF/um | |
| Metal3, 0.2 um, alone | 0.065 fF/um | |
| Metal2, 0.2 um, neighbours at 0.21 um (minimum) | 0.462 fF/um | control and code lines (0.46) |
| Metal2, 0.2 um, neighbours at 0.42 um | 0.221 fF/um | analog and bias lines (0.22) |
| Metal3, 0.2 um, neighbours at 0.42 um | 0.205 fF/um | |

These come from Magic's extraction of 100 um tracks with the kit's rules
(ihp-sg13g2-extract.tech), which `make wire-cap` repeats. A track in a bus is
the middle one of five, and its coupling to both neighbours is counted as
load to ground, which is pessimistic for lines that switch together.

The analog and bias lines are planned at twice the minimum space, which
halves their coupling at little cost in the channels. The control lines run
at minimum pitch.

| Net | Level | Route | Length | Load |
|---|---|---|---|---|
| gp, gn | opamp | summing stage top centre, lower channel, output stage | 220 um | 48 fF each |
| ntop_a, ntop_b | opamp | input stage right edge, lower channel, summing stage top centre | 240 um | 53 fF each |
| nbot_a | opamp | input stage, summing stage left edge, DAC left edge | 110 um | 24 fF |
| nbot_b | opamp | input stage, lower channel, summing stage right edge, DAC right edge | 470 um | 103 fF |
| vu, vr | opamp | DAC reference left edge to DAC right edge | 60 um | 13 fF each |
| ibias | opamp | bias network, input stage (vbn), upper channel, DAC reference | 600 um | 132 fF |
| vbp | opamp | bias network, input stage, upper channel, DAC reference | 555 um | 122 fF |
| vcp | opamp | bias network, summing stage left edge, upper channel, DAC reference | 555 um | 122 fF |
| vrn, vrp | opamp | bias network to input stage left edge | 90 um | 20 fF each |
| vcn, vabp, vabn, ifold | opamp | bias network to summing stage left edge | 90 um | 20 fF each |
| vqp, vqn | opamp | bias network, lower channel, output stage | 400 um | 88 fF each |
| cal, cal_n | opamp_ctl | level shifter, DAC top, upper channel, gap, output stage switches | 560 um | 258 fF each |
| rst, rst_n | opamp_ctl | level shifter, upper channel, gap, output stage reset switches | 490 um | 225 fF each |
| c6 to c0, c6_n to c0_n | opamp_ctl | level shifter down to its DAC bit | 80 um | 37 fF each |
| cal, cal_n | dactrimopamp_analog | level shifter, left side, input switches | 300 um | 138 fF each |
| in_p, in_n | dactrimopamp_analog | input switches to input stage | 40 um | 9 fF each |
| mid | dactrimopamp_analog | mid divider to input switches | 25 um | 6 fF |
| out | dactrimopamp_analog | output stage, gap, upper channel, comparator level shifter | 260 um | 57 fF |
| bias_ok | dactrimopamp_analog | bias network to its level shifter | 15 um | 3 fF |
| cal_l, rst_l, trim6 to trim0 | dactrimopamp | logic down to the level shifters up | 70 um | 32 fF each |
| cmp | dactrimopamp | comparator level shifter to the logic | 100 um | 46 fF |
| bias_ok_l | dactrimopamp | bias_ok level shifter to the logic | 230 um | 106 fF |

cal and cal_n carry two loads, one at each level, because their route to the
input switches leaves the opamp. The output's own track to its pin stays the
50 fF inside output_stage. The pins' routes (inp, inn, out, ibias, ready,
trim6 to trim0, clk, en) belong to the user's layout and are not counted.

The largest loads sit on nodes where they do no harm. The bias lines and
ibias are held by diodes and are quiet, and the control lines are driven by
the level shifters' output inverters (4u/2u), which charge 400 fF in about a
nanosecond. On the high-impedance gates gp and gn the 48 fF is small beside
the 9.6 pF Miller capacitors. When the top level is drawn, these estimates
are replaced by its extraction.
