# dactrimopamp

dactrimopamp is a rail-to-rail operational amplifier peripheral for a microcontroller,
built from the sg13_hv devices of IHP SG13G2 (avdd 3.0 to 3.6 V, dvdd 1.08 to 1.32 V,
-40 to 125 C). Every time it is enabled it trims its own input offset, with no
firmware: the input pins are disconnected, both inputs are shorted to an internal
mid-supply divider, the Miller capacitors are opened, and the amplifier becomes a
comparator for a 7-bit successive-approximation search in SystemVerilog. The search
sets a current trim DAC at the amplifier's summing nodes, then the capacitors and
the pins are restored and ready rises. The user wires the amplifier through its
pins as a buffer, gain stage or integrator, driving up to 10 kOhm and 100 pF
returned to mid-supply. The [datasheet](doc/datasheet.md) gives its pins,
operating conditions, calibration timing, electrical characteristics and
application circuits.

```
 inp ─S1─┐                ┌──────────────────── opamp ─────────────────────┐
 inn ─S2─┼─ in_p, in_n ──►│ input_stage ─► summing_stage ─► output_stage ──┼──► out
         │                │ N and P pairs    folded cascode   class AB      │
 mid ◄─S3,S4              │ 1:3 switches     floating AB      Cm1, Cm2, Sm  │
   │                      │        trim_dac ─► summing nodes                │
 mid_divider              │        bias_network ◄── ibias (1 uA)            │
                          └─────▲──────────────────────────────────┬────────┘
                                │ cal, rst, code (avdd)             │ out, bias_ok
                         level_up x9                          level_down x2
                                │ (dvdd)                            │ cmp, bias_ok
           en, clk ──► trim_search (RTL, d_cosim in ngspice) ◄──────┘ ──► ready, trim[6:0]
```

## Results

Figures from `.ci/run` on a fresh clone of commit 4db4b0b with an empty HOME,
which runs `make test`: `signoff run` on each configuration with `-j 8`. It
passed in 34 min 36 s of wall time on this 8-core machine (221 min of CPU),
over the project's budget of 30 minutes (see Using it).
input_stage and summing_stage ended SIGNOFF PASS. dactrimopamp ended SIGNOFF
OPEN: every built row is met and its three planted faults were caught, and
the four rows of the power-down mode, which is not built yet, print no value
and stand in signoff/pending, which CI prints after every run.

In every bench input_stage and summing_stage are simulated from their
extracted netlists (with C parasitics, fingers merged); the other cells from
their schematics, with the estimated wire loads of the floor plan
(doc/floorplan.md) on every net between cells. signoff calls a figure "on the
schematic" while any cell of its bench is not extracted, so every analog row
reads so. The rows of the calibration transient take 3 mismatch samples at
each of tt, slow and fast (the whole-circuit row 3 at tt only), the rows of
the trim bench and the model 20 at each, all with fixed seeds; the other
analog rows run each corner once without mismatch. The logic and flow rows
have no analog corner and are printed at tt. The table is signoff's
spec/table.md of that run, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: residual offset after the calibration transient | at most 0.5 | 0.04888 | mV | tt sample 2 | 0.007001 | 0.04888 | met on the schematic |
| Residual offset at mid-supply after the full calibration transient | at most 0.5 | 0.11214 | mV | slow sample 2 | 0.007001 | 0.11214 | met on the schematic |
| Enable to unity-gain buffer output within 1 mV of its final value | at most 200 | 132.58 | us | tt sample 2 | 132.08 | 132.58 | met on the schematic |
| Residual offset at mid-supply after the search on DC operating points | at most 0.5 | 0.14022 | mV | slow sample 7 | 0.0042908 | 0.14022 | met on the schematic |
| Input-referred trim range, the smaller of its two sides | at least 12 | 14.008 | mV | fast sample 8 | 14.008 | 18.988 | met on the schematic |
| Largest input-referred step between adjacent trim codes | at most 0.35 | 0.30451 | mV | slow sample 12 | 0.22783 | 0.30451 | met on the schematic |
| Offset at mid-supply before trim (reported) | no limit | 0.80129 | mV | tt sample 1 | 0.098266 | 3.1863 | measured on the schematic (stretch) |
| Largest trimmed offset with the input common mode at either rail (reported) | no limit | 0.6041 | mV | tt sample 1 | 0.1428 | 3.0859 | measured on the schematic (stretch) |
| Phase margin, unity-gain buffer with 10 kOhm and 100 pF to mid-supply | at least 50 | 67.894 | deg | fast_cold | 67.894 | 77.083 | met on the schematic |
| Highest over lowest unity-gain frequency, input common mode from rail to rail | at most 1.4 | 1.1982 |  | slow | 1.1667 | 1.1982 | met on the schematic |
| Unity-gain frequency at mid-supply common mode (reported) | no limit | 0.68997 | MHz | tt | 0.64071 | 0.88262 | measured on the schematic (stretch) |
| Output high to the upper rail, 10 kOhm to mid-supply | at most 150 | 34.697 | mV | slow temp=125 | 23.745 | 34.697 | met on the schematic |
| Output low to the lower rail, 10 kOhm to mid-supply | at most 150 | 16.159 | mV | slow temp=125 | 8.658 | 16.159 | met on the schematic |
| Quiescent analog supply current | at most 200 | 162.67 | uA | tt | 162.67 | 162.67 | met on the schematic |
| Open-loop DC gain with the full load | at least 85 | 91.009 | dB | fast | 91.009 | 94.545 | met on the schematic (stretch) |
| DC power supply rejection, unity-gain buffer | at least 70 | 93.717 | dB | fast_cold | 93.717 | 107.68 | met on the schematic (stretch) |
| Supplies ramped from 0 V, en and ibias to the DAC reference within 1 % of its final current | at most 30 | 11.846 | us | fast | 6.4625 | 11.846 | met on the schematic |
| Phase margin of the DAC reference loop | at least 45 | 58.175 | deg | fast | 58.175 | 71.864 | met on the schematic |
| Power-down released to unity-gain buffer output within 1 mV of its final value, code kept | at most 20 |  | us |  |  |  | not measured |
| Residual offset at mid-supply after power-down and wake-up | at most 0.5 |  | mV |  |  |  | not measured |
| avdd current in power-down, ibias off | at most 0.1 |  | uA |  |  |  | not measured |
| avdd current in power-down, ibias off, at every corner (reported) | no limit |  | uA |  |  |  | not measured (stretch) |
| Trim code of the noiseless model against the transistor search | at most 1 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic |
| Failed checks of the self-checking search bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs left unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners | at least 0 | 798.59 | ns | tt | 798.59 | 798.59 | met |
| Worst hold slack, slow and fast corners | at least 0 | 0.1289 | ns | tt | 0.1289 | 0.1289 | met |
| Phase margin, unity-gain buffer, at ff, 3.6 V, -40 C | at least 50 | 67.894 | deg | fast_cold | 67.894 | 67.894 | met on the schematic |
| ready high while en is up and avdd is absent, before the search that follows avdd | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| avdd rising to ready in the late case, at least one whole search | at least 128 | 148 | us | tt | 148 | 148 | met on the schematic |
| Logic view alone: en to ready at 1 MHz, clk and en from kit buffers, 5 ns largest step | at least 131, at most 132 | 131.5 | us | slow | 131.5 | 131.5 | met on the schematic |

The model's residual offset over 10,000 drawn parts a corner, with decision
noise, beside the transistor search of the same 20 samples (`python3
model/residual_mc.py` on the model bench's runs of that sign-off run, which
`make residual-mc` repeats on its own):

| Corner | Model sigma | Model 99.9 % | Model largest | Transistors sigma | Transistors largest | Unit |
|---|---|---|---|---|---|---|
| tt | 0.074 | 0.149 | 0.163 | 0.073 | 0.123 | mV |
| slow | 0.079 | 0.157 | 0.176 | 0.099 | 0.140 | mV |
| fast | 0.069 | 0.140 | 0.150 | 0.062 | 0.115 | mV |

The ratios of the sigmas, 1.02, 0.79 and 1.12, lie inside the scatter of a
sigma taken from 20 samples (about 30 % either way). No drawn part exceeds
0.5 mV. The datasheet explains how the parts are drawn.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| avdd | 3.0 to 3.6 V | supply | amplifier, switches, DAC, high side of the shifters |
| dvdd | 1.08 to 1.32 V | supply | search logic, low side of the shifters |
| vss | 0 V | ground | one ground for both domains |
| inp, inn | 0 to avdd | input | amplifier inputs, through S1 and S2 |
| out | 0 to avdd | output | amplifier output |
| ibias | avdd | input | 1 uA reference, sourced into the pin |
| clk | dvdd | input | 1 MHz clock |
| en | dvdd | input | high starts a calibration; low holds the logic in reset |
| ready | dvdd | output | high once the code is applied and the pins are connected |
| trim[6:0] | dvdd | output | the trim code |

## Operation

With en low the logic is in reset: the pins are connected, the Miller capacitors
(two of 9.6 pF) are in place and the code is 64. When en rises, the logic waits
for bias_ok (a mirrored leg of ibias), holds the amplifier as a comparator for 16
cycles, then decides one bit in each of seven 16-cycle slots. The first cycle of
a slot ties both output-stage gates to their quiescent levels; the comparator
output, level-shifted to dvdd as cmp, is read through a two-stage synchroniser
13 us after rst falls, at the end of the slot, and keeps or clears the trial
bit. A half-unit DAC cell steered by cal puts each threshold half a step below
the level that the code applies in run, so the search rounds to the nearest
code. The DAC's unit current comes from replicas of the input pairs
(dac_reference, a follower loop with a start-up kick and no initial guess),
so a step stays near 0.25 mV as gm1 moves with process and temperature. From
supplies ramped from 0 V the unit current is within 1 % of its final level 6.5
to 11.9 us after en, before the first decision ends at about 34 us (two
cycles of bias_ok synchroniser, 16 settle cycles and one 16-cycle slot of
trim_search at 1 MHz). At 1 MHz ready rises 131.5 us after en, and the output
is within 1 mV of its final value 132.1 to 132.6 us after en at typical
(sign-off run of commit 4db4b0b, startup bench at every corner, calibration
transients on three mismatch samples at tt).

The logic may be powered before the amplifier. While avdd is absent,
level_down reads bias_ok and cmp low, so a search started by en waits.
ready then rises once a whole search has run after avdd and ibias are both
up; in the startup bench, where en rises 200 us before avdd, avdd ramps over
20 us and ibias is applied after it, that is 148 us after avdd rises at
every corner (same run).

| Slot | Cycles | cal | rst | code |
|---|---|---|---|---|
| settle | 16 after bias_ok | 1 | 1 | 1000000 |
| decision, bit 6 down to 0 | 16 each | 1 | 1 in cycle 0 | trial bit set |
| run | until en falls | 0 | 0 | final |

## Using it

The project needs the machine's `signoff` command, which is its sign-off: only a
run whose last line reads SIGNOFF PASS is signed off. It also uses ngspice 45 with
its d_cosim and Icarus bridge, Icarus Verilog, xschem and the IHP SG13G2 kit under
PDK_ROOT. PDK_ROOT and FLOW_HOME (the flow folder of OpenROAD-flow-scripts) must
be set in the environment, and the build stops with an error when either is
missing. Both commands below do all the set-up on a fresh machine of this kind
(`scripts/setup.sh` installs what Debian provides and checks the rest):

```
make calibration    # calibration transients at typical on two mismatch samples
make test           # signoff run on every configuration in signoff/, then the open items
```

`make calibration` builds everything, then simulates the whole IP with its
search logic from en for 240 us at tt, on the two samples of the mismatch draw
`--seed 2` (signoff sim runs no fewer than two). It prints, over the two
samples, the range of the final code, ready_us (en to ready),
reference_ready_us (start-up of the DAC reference), residual_offset_mv and
settle_us (en to the output within 1 mV), then the three calibration rows;
each sample's own figures are in its run.log. On commit f58811a sample 20001
ended on code 75, eleven codes from mid-scale, with 0.061 mV left, and sample
20002 on code 67 with 0.114 mV. Each run's deck, log and waveforms
(calibration.txt) land in build/calibration/spec/calibration/. The run took
about 4 minutes on two cores after the build. Until the power-down mode is
built, the two rows of its wake-up print "not measured" and the command exits
with status 1 after printing every figure.

`make test` is what CI runs. Its report lands in build/signoff/NAME/ for each
configuration: report.json with the verdict and every figure, spec/table.md
with the rows, and each run's deck and log under spec/BENCH/. The pending list
is printed last. On this 8-core machine `.ci/run`, which is mostly
`make test`, took 34 min 36 s on a fresh clone of commit 4db4b0b (221 min of
CPU), over the project's budget of 30 minutes; `.ci/run` took 26 min 41 s
(167 min of CPU) on commit f58811a in an earlier run. Of the benches, only
the startup bench was timed alone against an earlier record: `signoff sim
... startup --corner tt` on commit 4db4b0b took 232 s of user time, and
268 s with the input bridge of the logic view set back to that of f58811a,
against 153 s for the same bench at commit ef310b9 (note: start-up bench
from 0 V). The logic_view bench adds 2.1 min of CPU
(four corners of about 32 s each). The overrun stands in signoff/pending.

Other targets, none of them run by CI:

| Target | What it runs |
|---|---|
| `make schematics` | a picture of every schematic in xschem/, as doc/schematics/CELL.png |
| `make layout` | the GDS of input_stage and summing_stage into build/layout, and their pictures in doc/layout |
| `make extracted` | signoff's extraction of both, with the fingers merged, into build/merged (the benches simulate these) |
| `make rule-check` | the project's own check of kit rules LU.b and the wide-line spaces on both layouts (CI runs it inside `make test`) |
| `make wire-cap` | Magic's capacitance per um of minimum Metal2 and Metal3 tracks, alone and in buses, behind the wire loads of the floor plan |
| `make unit-tests` | the Python tests in tests/ (CI runs them inside `make test`) |
| `make offset-mc` | 200 mismatch samples of untrimmed offset and trim span at tt, slow and fast, and their summary |
| `make margins` | Vds - Vdsat of every device in the signal path at fast and slow |
| `make crossings` | swing, margins, comparator, stability and trim at the crossings of signoff/crossings/crossings.toml |
| `make nodesets` | the initial guesses of the DC benches, benches/nodesets.inc, from operating points at tt, slow and fast |
| `make review` | one DAC step against gm1 and the unit current, and `make late-ibias` (ibias 20 us after en) |
| `make cell-benches` | the short decks of the interface cells and the logic under d_cosim |
| `make logic` | the self-checking testbench and the reset test of trim_search in Icarus, as the logic bench of the sign-off |
| `make residual-mc` | the model bench on 20 mismatch samples at tt, slow and fast, and the model's residual offset over 10,000 drawn parts a corner beside the transistors' |
| `make plots` | the datasheet's plots in doc/plots, from the sign-off run of `make test` and the run of `make calibration` |
| `make flow` | the stock OpenROAD flow of trim_search on ihp-sg13g2 into build/flow, with its routing violations and worst setup and hold slack at slow and fast (CI runs it as the sign-off bench flow) |

Their results are recorded in doc/design_review.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic each, and the scripts that type out bias_network and trim_dac |
| spice/ | the opamp, the analog part and the whole IP, and the logic's d_cosim wrapper |
| rtl/ | trim_search in SystemVerilog |
| model/ | the Python model of the calibration, its command bench and the residual-offset draws |
| flow/ | the stock OpenROAD flow of trim_search, with its constraints and the slack read-out |
| benches/ | one ngspice deck for each bench of the sign-off, benches/cells/ for the cells, and benches/logic/ (the Icarus testbench and reset test of trim_search) |
| signoff/ | the configurations (the whole IP, each drawn block on its own, and the crossings), the locked rows and the pending list |
| scripts/ | set-up, the offset summary, the writer of the benches' initial guesses, the schematic pictures and the datasheet's plots |
| layout/ | KLayout scripts of the drawn blocks, and the project's rule check |
| tests/ | unit tests of the Python tools, with their cases, and tests/faults/ (the planted faults) |
| doc/ | the datasheet and its plots in doc/plots/, the floor plan and its wire loads, the design review table, the schematics in doc/schematics/, the drawn blocks in doc/layout/, and design failures with their fixes in doc/notes/ |
