# dactrimopamp datasheet

dactrimopamp is a rail-to-rail operational amplifier for a general-purpose
microcontroller, built from the sg13_hv devices of IHP SG13G2. It trims its own
input offset every time it is enabled, so the residual offset stays under
0.5 mV at every corner with no firmware and no stored trim. The user wires it
through its pins as a buffer, a gain stage or an integrator driving up to
10 kOhm in parallel with 100 pF returned to mid-supply.

The amplifier is a two-stage Miller design with complementary input pairs, a
folded-cascode summing stage with floating class-AB control and a class-AB
output. At enable the input pins are disconnected, both inputs are tied to an
internal mid-supply divider and the Miller capacitors are opened, so the
amplifier becomes a comparator. A successive-approximation search then sets a
7-bit current DAC at the summing nodes, one bit every 16 clock cycles, and the
pins and capacitors are restored. About 132 us after enable the output is
within 1 mV of its final value.

| Parameter | tt | Over the corners | Limit | Unit |
|---|---|---|---|---|
| Residual offset after calibration, mid-supply | 0.007 to 0.049 | at most 0.112 (slow) | 0.5 | mV |
| Enable to output within 1 mV of its final value | 132.1 to 132.6 | at most 132.6 (tt) | 200 | us |
| Unity-gain frequency, mid-supply | 0.69 | 0.64 to 0.88 | | MHz |
| Phase margin, buffer with 10 kOhm and 100 pF | 74.0 | at least 67.9 (fast_cold) | 50 | deg |
| Open-loop DC gain | 94.4 | at least 91.0 (fast) | 85 (stretch) | dB |
| Quiescent current, avdd | 162.7 | | 200 (at tt) | uA |

The figures come from the sign-off run under Electrical characteristics, whose
corners are tt, slow, fast and, for the loop, fast_cold. The calibration rows
take three mismatch samples at each of tt, slow and fast, and the loop figures
are taken without mismatch.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| avdd | 3.0 to 3.6 V | supply | amplifier, switches, DAC, high side of the level shifters |
| dvdd | 1.08 to 1.32 V | supply | search logic, low side of the level shifters |
| vss | 0 V | ground | one ground for both domains |
| inp | 0 to avdd | analog input | non-inverting input, through switch S1 |
| inn | 0 to avdd | analog input | inverting input, through switch S2 |
| out | 0 to avdd | analog output | amplifier output |
| ibias | avdd | input | 1 uA reference current, sourced into the pin |
| clk | dvdd | input | 1 MHz clock |
| en | dvdd | input | high starts a calibration, low resets the logic |
| ready | dvdd | output | high once the trim code is applied and the pins are connected |
| trim[6:0] | dvdd | output | the trim code in use, offset binary (64 is mid-scale) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| ibias | | 1 | | uA |
| clk | | 1 | | MHz |
| Input common mode | 0 | | avdd | V |
| Load resistance, returned to mid-supply | 10 | | | kOhm |
| Load capacitance, returned to mid-supply | | | 100 | pF |

The corners of the sign-off are tt (3.3 V, 27 C, dvdd 1.2 V), slow (ss, 3.0 V,
-40 C, dvdd 1.08 V, worst-case passives) and fast (ff, 3.6 V, 125 C, dvdd
1.32 V, best-case passives). The crossing of fast process and cold (ff, 3.6 V,
-40 C) is signed off for phase margin too.

## Calibration

With en low the logic is held in reset. The pins are connected, the Miller
capacitors are in place and the code is 64, so the amplifier works, untrimmed,
whenever ibias flows. Raising en starts a calibration:

| Slot | Clock cycles | What happens |
|---|---|---|
| settle | 16, counted once bias_ok is seen | S1 and S2 open, S3 and S4 tie both inputs to mid-supply, Miller capacitors open, code 64 |
| decision, bit 6 down to bit 0 | 16 each | the trial bit is set; cycle 0 resets the output-stage gates to their quiescent levels, cycles 1 to 15 integrate the offset, and the bit is kept if the comparator reads the offset as still positive |
| run | until en falls | Miller capacitors and pins restored, final code applied, ready high |

bias_ok comes from a mirrored leg of ibias, so a reference that comes up late
only delays the search. en may also be raised before avdd is on: without avdd
the shifters read bias_ok and the comparator low, so the logic waits. ready
then rises once a whole search has run after avdd and ibias are both up, so
the host watches ready rather than a fixed delay; in the startup bench, where
avdd ramps over 20 us and ibias is applied after it, that is 148 us after
avdd rises at every corner (sign-off run of commit 4db4b0b).
A half-unit DAC cell, on only during the search, puts
every decision threshold half a step below the level that its code applies in
run, so the search rounds to the nearest code and leaves at most half a step
(about 0.13 mV) plus the comparator's errors.

At 1 MHz and typical conditions ready rises 131.5 us after en, and the buffer's
output is within 1 mV of its final value about 1 us later. The worst settling
time in the sign-off run is given under Electrical characteristics.

![Calibration transient](plots/calibration.png)

*Calibration transient of the unity-gain buffer at mid-supply, tt, mismatch
sample 20001 (`make calibration` on commit f58811a). The code moves from 64
to 75 and leaves 0.061 mV of offset. While the Miller capacitors are open the output swings
from rail to rail as each decision resolves, and the code is read here once a
clock period.*

Notes for integration:

- en must be low while dvdd comes up. The logic has no power-on reset of its
  own, so outputs stay unknown until en has been low once (shown by the reset
  test of the logic in Icarus).
- en may fall at any time. The logic returns to reset at once, which
  reconnects the pins with code 64 and drops ready; raising en again runs a
  complete new calibration.
- The clock must run during the search. A stopped clock holds the logic in its
  slot, so ready stays low until the search completes.
- Until ready rises the input pins see only the leakage of the open switches
  and the output is not the amplifier's closed-loop output. A load or a
  feedback network must tolerate the output at either rail for up to 16 us at
  a time.
- trim[6:0] reads the code in use and needs no handling.

## Electrical characteristics

Every row of the sign-off with its limit, worst figure and where it was
found, from spec/table.md of `signoff run signoff/dactrimopamp.toml -j 8` in
`.ci/run` on a fresh clone of commit 4db4b0b. Limits are the specification's.
In every bench input_stage and summing_stage are simulated from their
extracted layouts (capacitance only, fingers merged) and every other block
from its schematic, so signoff reads each analog row as "on the schematic";
the From column says so. No row comes from the model alone: model_agreement
sets the model against the transistor search.
The calibration rows take 3 mismatch samples at each of tt, slow and fast,
the rows of the DC search and of the model 20 at each, all with fixed seeds;
the other analog rows run each corner without mismatch.

| Row | Limit | Worst | Unit | Where | Range | From |
|---|---|---|---|---|---|---|
| Residual offset after the calibration transient, tt (whole circuit at typical) | at most 0.5 | 0.049 | mV | tt sample 2 | 0.007 to 0.049 | schematic, 2 blocks extracted |
| Residual offset after the calibration transient | at most 0.5 | 0.112 | mV | slow sample 2 | 0.007 to 0.112 | schematic, 2 blocks extracted |
| Enable to buffer output within 1 mV of its final value | at most 200 | 132.6 | us | tt sample 2 | 132.1 to 132.6 | schematic, 2 blocks extracted |
| Residual offset after the search on DC operating points | at most 0.5 | 0.140 | mV | slow sample 7 | 0.004 to 0.140 | schematic, 2 blocks extracted |
| Trim range, the smaller of its two sides, input referred | at least 12 | 14.01 | mV | fast sample 8 | 14.01 to 18.99 | schematic, 2 blocks extracted |
| Largest step between adjacent trim codes, input referred | at most 0.35 | 0.305 | mV | slow sample 12 | 0.228 to 0.305 | schematic, 2 blocks extracted |
| Offset at mid-supply before trim (reported) | | | mV | | 0.10 to 3.19 | schematic, 2 blocks extracted |
| Trimmed offset with the input common mode at either rail (reported) | | | mV | | 0.14 to 3.09 | schematic, 2 blocks extracted |
| Phase margin, buffer with 10 kOhm and 100 pF to mid-supply | at least 50 | 67.9 | deg | fast_cold | 67.9 to 77.1 | schematic, 2 blocks extracted |
| Phase margin at ff, 3.6 V, -40 C | at least 50 | 67.9 | deg | fast_cold | | schematic, 2 blocks extracted |
| Highest over lowest unity-gain frequency, input from rail to rail | at most 1.4 | 1.198 | | slow | 1.167 to 1.198 | schematic, 2 blocks extracted |
| Unity-gain frequency at mid-supply (reported) | | | MHz | | 0.641 (fast) to 0.883 (fast_cold) | schematic, 2 blocks extracted |
| Output high to avdd, 10 kOhm to mid-supply, slow, -40 and 125 C | at most 150 | 34.7 | mV | slow, 125 C | 23.7 to 34.7 | schematic, 2 blocks extracted |
| Output low to vss, 10 kOhm to mid-supply, slow, -40 and 125 C | at most 150 | 16.2 | mV | slow, 125 C | 8.7 to 16.2 | schematic, 2 blocks extracted |
| Quiescent avdd current | at most 200 | 162.7 | uA | tt | | schematic, 2 blocks extracted |
| Open-loop DC gain with the full load (stretch) | at least 85 | 91.0 | dB | fast | 91.0 to 94.5 | schematic, 2 blocks extracted |
| DC power supply rejection, buffer (stretch) | at least 70 | 93.7 | dB | fast_cold | 93.7 to 107.7 | schematic, 2 blocks extracted |
| DAC reference within 1 % of its current, supplies from 0 V, from en | at most 30 | 11.8 | us | fast | 6.5 to 11.8 | schematic, 2 blocks extracted |
| Phase margin of the DAC reference loop | at least 45 | 58.2 | deg | fast | 58.2 to 71.9 | schematic, 2 blocks extracted |
| ready high with en up and avdd absent (project row) | at most 0 | 0 | | | 0 at every corner | schematic, 2 blocks extracted |
| avdd rising to ready with en already up (project row) | at least 128 | 148 | us | | 148 at every corner | schematic, 2 blocks extracted |
| Logic view alone, en to ready at 1 MHz, clk and en from kit buffers, 5 ns largest step (project row) | 131 to 132 | 131.5 | us | | 131.5 at every corner | logic view in ngspice |
| Trim code of the noiseless model against the transistor search | at most 1 | 0 | codes | | 0 on every sample | model against the schematic |
| Failed checks of the self-checking search testbench | 0 | 0 | | | 243,061 checks | RTL in Icarus |
| Outputs left unknown after reset | 0 | 0 | | | 4,547 checks | RTL in Icarus |
| Routing and DRC violations after the stock flow | 0 | 0 | | | | OpenROAD flow |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 798.6 | ns | slow | | OpenROAD flow |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.129 | ns | fast | | OpenROAD flow |

The reported offsets have no limit: untrimmed offset is about 1.7 mV sigma
(200 samples a corner in `make offset-mc`, design review), and at the rails
the trim found at mid-supply no longer cancels the offset of the pair that
has taken over.

## Calibration model

A Python model (model/) predicts the trim code and the residual offset from
figures taken, for each part, from block simulations on the same netlist and
mismatch sample as a transistor search on DC operating points:

- the untrimmed offset V0 at code 64 in run,
- the weight w[k] of every DAC bit around mid-scale, so that the offset at code
  c is V(c) = V0 - sum over k of (b_k(c) - b_k(64)) w[k],
- the half-unit shift h, which the cell adds to the offset while cal is high,
- the comparator's DC gain A from the inputs to out and its threshold, the
  input-referred level (Vth - mid)/A of level_down's first inverter,
- the decision noise: the input-referred noise density from `.noise`, with
  the inputs on the divider through S3 and S4 as in calibration, averaged over
  the 13 us that each decision integrates (a weight of sinc^2(pi f T) above
  1/112 us, since slower noise acts as offset through the whole search). This
  is an estimate, because ngspice has no noise in transient analysis.

A decision keeps its trial bit when A (V(c) + h + noise) exceeds Vth - mid.
With the noise set to zero the model picks the same code as the transistor
search within one code on every sample (model_agreement). The transistor
search decides at balance, with no threshold, and the model sums bit weights
measured one at a time, so the two can differ by a code on a part that sits
within about 10 uV of a decision level. In the sign-off run of commit f58811a
they agree on all 60 samples (in that of commit f497144, slow samples 10 and
14 differed by one code). Over the 60 samples of the newer run the
comparator's gain is 89.5 to 96.7 dB, its threshold -3.7 to +0.4 uV and the
decision noise 7.7 to 11.1 uV rms. The poly resistors of the divider and of
the DAC reference make noise in `.noise`, which the bench checks on every
run. The model's threshold is the static one. The comparator bench, which
runs each decision as a transient from its reset, found 0.012 to 0.020 mV
at tt, slow, fast and fast_cold on commit c956e69 (design review), so the
model leaves out a dynamic part of under a tenth of a step.

The model's residual offset, with the decision noise, over 10,000 drawn parts
a corner, beside the transistor search of the same 20 samples
(`python3 model/residual_mc.py` on the model bench's runs of the sign-off run
above; `make residual-mc` runs the same bench and draws on its own):

| Corner | Model sigma | Model 99.9 % | Model largest | Transistors sigma | Transistors largest | Unit |
|---|---|---|---|---|---|---|
| tt | 0.074 | 0.149 | 0.163 | 0.073 | 0.123 | mV |
| slow | 0.079 | 0.157 | 0.176 | 0.099 | 0.140 | mV |
| fast | 0.069 | 0.140 | 0.150 | 0.062 | 0.115 | mV |

No drawn part exceeds 0.5 mV. The ratio of the two sigmas is 1.02, 0.79 and
1.12. A sigma taken from 20 samples lies within about 30 % of its true value
in 95 % of draws, so the two agree within what 20 samples can show. The
spread is set by the half step, since a residual spread evenly over plus or
minus half a step of 0.25 mV has a sigma of 0.072 mV; the decision noise
(8 to 11 uV rms) and the threshold (under 4 uV) add little. A drawn part
keeps the DAC weights, half-unit shift and comparator of one of the 20
samples and gets a new untrimmed offset from a normal distribution fitted to
them, so the model's tails are only as wide as those 20 parts.

![DAC transfer](plots/dac_transfer.png)

*Input offset in run against the trim code at each corner, 20 mismatch samples
(model bench of the sign-off run of commit f58811a). Lines are the model's transfer
from each sample's bit weights; dots are the transistor operating points that
the weights come from.*

![Residual offset](plots/residual_histogram.png)

*Residual offset: 10,000 parts drawn by the model with decision noise, against
the 20 transistor searches of each corner (same run).*

## Typical performance curves

![Open-loop gain and phase](plots/openloop.png)

*Open-loop gain and phase with 10 kOhm and 100 pF to mid-supply, input at
mid-supply, code 64 (openloop bench of the sign-off run of commit f58811a).*

![Phase margin and unity-gain frequency](plots/margin_ugf.png)

*Phase margin and unity-gain frequency of the buffer over the input common
mode, codes 0, 64 and 127, at each corner (stability bench of the same run).*

## Application circuits

The loop is compensated for unity gain with the full load, the case of least
phase margin, and only that case is simulated. Every circuit below keeps its
total load on out, feedback network included, at or above 10 kOhm and at or
below 100 pF, returned to mid-supply or to a reference near it.

Buffer. out is tied to inn and the signal drives inp. The input may go from
rail to rail. With 10 kOhm to mid-supply at 3.0 V the output comes within
34.7 mV of avdd and 16.2 mV of vss (slow corner, 125 C).

```
            +-------+
  vin ------| inp   |
            |       |-----+------ vout
        +---| inn   |     |
        |   +-------+     |
        +-----------------+
```

Non-inverting gain, G = 1 + Rf/Rg. Rf + Rg loads out in parallel with the
external load, so with a 10 kOhm external load the divider must be large
(for example Rf + Rg of 100 kOhm with a 12 kOhm load), or the external load
lighter. Return Rg to mid-supply so that the output stays within its swing for
inputs near mid-supply. A feedback factor below one only adds phase margin,
but a large Rf against the capacitance at inn adds a pole, so keep Rf in
parallel with Rg below about 100 kOhm. Neither point is simulated.

```
            +-------+
  vin ------| inp   |
            |       |-----+------ vout
        +---| inn   |     |
        |   +-------+     Rf
        +-----------------+
        |
        Rg
        |
       mid
```

Integrator. R from the input to inn, C from inn to out, inp at mid-supply.
S2 opens during calibration while out swings, so the integrator's state is
lost at every enable. Reset C (for example with a switch across it) after
ready rises. At high frequency C ties out to inn much as the buffer does, so
to stay within what is simulated, keep C and the external load capacitance
together at or below 100 pF. The integrator itself is not simulated.

```
                 C
        +-------||--------+
        |   +-------+     |
  vin --R---| inn   |     |
            |       |-----+------ vout
  mid ------| inp   |
            +-------+
```

## Not characterised

- Noise in transient, input noise density of the closed-loop amplifier, slew
  rate, distortion, input bias current, CMRR and PSRR at AC, and output
  current limit. Only DC PSRR and the decision noise of the calibration (an
  estimate) are reported.
- The non-inverting gain stage and the integrator, whose notes above are
  drawn from the buffer's results; only the unity-gain buffer is simulated.
- The power-down mode, which is not built.
- Layout: input_stage and summing_stage are drawn and every bench simulates
  their extracted netlists with capacitance; every other block is simulated
  from its schematic. Nothing is characterised after extraction of the whole
  IP.
- The five crossings of the specification were run once outside CI on
  schematics only (design review, Crossings section); the calibration
  transient was not run there.
- Mismatch: the calibration transient on 3 samples a corner, the DC search and
  the model on 20, untrimmed offset on 200. The model's residual distribution
  is an extrapolation from those 20 parts a corner.

## Schematics and layout

Leaf schematics, one picture a cell from `make schematics`: [input_stage](schematics/input_stage.png), [summing_stage](schematics/summing_stage.png), [output_stage](schematics/output_stage.png), [bias_network](schematics/bias_network.png), [trim_dac](schematics/trim_dac.png), [dac_reference](schematics/dac_reference.png), [input_switches](schematics/input_switches.png), [mid_divider](schematics/mid_divider.png), [level_up](schematics/level_up.png), [level_down](schematics/level_down.png).

input_stage and summing_stage are drawn by KLayout scripts with common-centroid
pairs and dummies, and pass DRC and LVS in their own sign-off configurations
(same run as above):

![input_stage layout](layout/input_stage.png)

![summing_stage layout](layout/summing_stage.png)
