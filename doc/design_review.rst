Design review
=============

The plan, and every later change to the architecture, was read before it was
simulated by a reviewer who had no part in it and who got the requirements
and the plan. The tables keep the failing case of each finding, its severity,
the fix or the reason for none, and the test or run that covers it with its
result. ``signoff run`` is the whole sign-off run that CI makes; ``signoff
sim`` runs are single benches outside CI. A run names its corner, and the
commit whose netlists it simulated.

Plan of the architecture
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A DAC cell steered between the two summing nodes moves the differential
       current by twice its unit. With 25 nA cells a step is 0.5 mV at
       gm1 = 100 uS, against the 0.35 mV limit.
     - high
     - Unit of 12.5 nA, so a step is 0.25 mV and the span ±15.9 mV.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c:
       dac_step 0.229 to 0.308 mV over 60 samples (20 at each of tt, slow and
       fast; worst slow sample 12), dac_span at least 13.92 mV (fast sample 8).
       ``signoff sim ... dac_replica --corner tt,slow,fast --schematic``, same
       commit, no mismatch: the 63 to 64 step is 0.252, 0.270 and 0.237 mV.
   * - 2
     - An always-on half-unit cell shifts trial and applied levels alike, so the
       search truncates. With a 0.25 mV step and +0.36 mV offset it ends 0.235 mV
       off, and the budget term grows to a whole step.
     - high
     - The half-unit cell is steered by cal: to the mirror side during the
       search, to the output side in run. Each threshold then lies about half a
       step below its applied level.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c:
       search_offset at most 0.153 mV over 60 samples (slow sample 14); the
       calibration transients leave at most 0.095 mV over 9 samples (slow
       sample 2).
       The logic bench (Icarus, commit f497144) sweeps a modelled offset from
       -68 to +68 steps in eighth steps around every code boundary with the
       half-unit shift in place: failures = 0 over 243,061 checks. The
       noiseless model rounds to the nearest code in its unit tests
       (tests/test_model.py) and leaves at most 0.185 mV over 10,000 drawn
       parts a corner (Model, logic and flow, below).
   * - 3
     - level_down's first inverter sits at its threshold in run, because out
       rests at mid-supply. It would add about 100 uA to the quiescent current.
     - high
     - The comparator copy is powered only while cal is high, with its input
       node held high while off.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c:
       quiescent_current 162.7 uA at tt after a calibration, of which
       level_down draws 4 fA in run.
   * - 4
     - If ibias arrives after en, the first decisions see an unbiased amplifier
       whose output rests at mid-supply. With +2 mV of offset and bit 6 wrong the
       search can end about eight codes (2.1 mV) off while ready still rises.
     - medium
     - bias_ok from a mirrored ibias leg holds the settle slot.
     - ``make late-ibias`` (calibration, tt, no mismatch, ibias 20 us after
       en), commit c6f6f4c: code 63 and 0.078 mV of residual offset, as with
       ibias on time; ready at 149.5 us, 18 us later, since bias_ok held the
       settle slot; the DAC reference within 1 mV of its final level 30.0 us
       after en. The logic bench holds bias_ok low for 3,000 cycles
       and raises it 0 to 3,000 cycles after en: the settle slot holds and
       every search completes (failures = 0, commit f497144); the planted fault
       that counts on the raw bias_ok is caught.
   * - 5
     - level_up is weakest at avdd 3.6 V, dvdd 1.08 V, ss, -40 C, where a
       shifter sized at 3.0 V does not flip.
     - medium
     - 6 um pull-downs, three times the cross-coupled PMOS current at that
       crossing (and see finding 14).
     - ``make cell-benches`` (level_up deck, driven by sg13g2_buf_1), commit
       f80df30: at avdd 3.6 V, dvdd 1.08 V, ss, -40 C, y rises in 1.14 ns and
       falls in 0.74 ns, y_n in 1.21 and 0.67 ns. At tt 1.01 and 0.50 ns.
   * - 6
     - gm2 from a small Iq puts the output NMOS gate near 0.45 V at ff and
       125 C, which leaves no room for the folding source and cascode under it.
     - medium
     - Output NMOS sized for 0.63 V of Vgs at fast, output PMOS 80u/1u for
       0.71 V of Vsg, cascodes for 0.15 V of Vdsat (see finding 16).
     - ``make margins`` on commit c6f6f4c, fast and slow: mid-supply, least 46.4 mV at fast (MN11) and 59.1 mV at slow (MN9). At
       the rails the tail of the pair that is off leaves saturation (MNT -30.7
       mV at the lower rail, MPT -50.0 mV at the upper, fast; -6.1 and -32.6 mV
       at slow), and MP7 is 5.4 mV into triode at the lower rail at fast; MN11
       keeps 22.6 mV at the upper rail.
   * - 7
     - With 20 uA folding sources the PMOS pair's 4x tail at the lower rail cuts
       off the branch that feeds the floating source, and the unity-gain
       frequency collapses near the rail.
     - high
     - Folding sources of 30 uA, and a floating-source PMOS (M25) of 2u/1u so
       that its NMOS stays on down to the 8 uA left at the lower rail
       (note: floating current source cut off in the hand-over).
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c:
       ugf_ratio 1.151 at tt, 1.174 at slow and at fast, 1.175 at fast_cold
       (limit 1.4); the unity-gain frequency at mid-supply is 0.634 to 0.869
       MHz.
   * - 8
     - A unit current fixed by ibias cannot hold both DAC rows at the crossings:
       slow and hot gives a 0.36 mV step, fast and cold a 12.07 mV span.
     - medium
     - Unit current from a replica of the input devices, following gm1.
     - At the two crossings of the finding, four mismatch samples each (commit
       4852299): dac_step at most 0.307 mV at ss, 125 C, 3.0 V (slow_hot; 0.433
       mV before the replica) and dac_span at least 13.96 mV at ff, -40 C, 3.6
       V (fast_cold; 12.07 mV before). All five crossings: the Crossings table
       below.

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 9
     - The untrimmed offset was 4.4 mV rms over 60 samples (largest 9.6 mV)
       against a 1.5 mV budget, mostly from the folding sources MN9/MN10 and
       the top mirror MP5/MP6. The smallest span was 3.2 sigma away, so 0.1 to
       1 % of parts could not be trimmed.
     - high
     - Folding sources 160u/8u and top mirror 100u/4u with their own 8 um diode
       (note: summing stage dominated the untrimmed offset).
     - ``make offset-mc`` (200 samples at each corner, DC operating points):
       commit 4852299 (the circuit of c6f6f4c): sigma 1.697 mV at tt, 1.673 at
       slow and 1.716 at fast; largest 5.39, 5.25 and 5.52 mV; least span side
       14.20, 14.99 and 13.63 mV; no sample outside its own span, the least
       margin inside it 9.21 mV (fast). Before the replica DAC (commit 81d0436)
       the sigmas were 1.647, 1.624 and 1.669 mV, largest 4.46 mV, least span
       side 12.95 mV at slow.
   * - 10
     - dac_step was 0.409 mV at fast and 0.433 mV at ss, 125 C, 3.0 V; the
       unit mirrored ibias, and the major carry added 0.11 step (1 sigma).
     - high
     - Unit current from the gm1 replica, units as separate instances.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c:
       dac_step at most 0.308 mV at every corner on 20 samples each (see
       finding 1). The carry: finding 17.
   * - 11
     - Phase margin was shown at mid-supply and code 64 only.
     - medium
     - The stability bench takes the least margin over 36 to 39 common modes
       (each rail, 50 mV from each, every 0.1 V, so the hand-over too) and
       codes 0, 64 and 127, each reached by a DC sweep from mid-supply.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c: least
       margin 58.7 deg at tt, 59.2 at slow, 57.8 at fast (each the least over
       the common modes and codes 0, 64 and 127), and 52.2 deg at fast_cold,
       the crossing kept as a corner after the Miller capacitors grew to 9.6
       pF.
   * - 12
     - The openloop bench gave no value at slow below 1.25 V of common mode.
     - medium
     - Each point is reached by a DC sweep from mid-supply and handed to the
       AC analysis as nodesets (note: AC analyses could not start near the
       rails at slow).
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c: every
       common mode reached at every corner; dc_gain 94.4 dB at tt, 91.4 at
       slow, 91.0 at fast and 94.5 at fast_cold, against the 85 dB stretch row.
   * - 13
     - The decision threshold rides on level_down's threshold over the gain;
       at 64 dB a 100 mV error moves it 0.06 mV.
     - medium
     - DC gain above 90 dB at every corner (findings 6 and 16). A comparator
       bench measures the threshold.
     - ``signoff sim ... comparator`` on the schematics: 0.012 mV at tt (commit
       4c68298), 0.018 mV at slow and 0.020 mV at fast (commit 4a2aa6f), each
       with the two previous decisions run as 16 us slots from a reset state;
       at the crossings (commit cf5c418) at most 0.0195 mV (ff_wcs). Run again
       on commit c956e69, with the replica DAC, the nulling resistors and the
       new level_down: 0.0164 mV at tt, 0.0195 at slow, 0.0117 at fast and
       0.0180 at fast_cold (finding 28). The model takes its comparator gain and static threshold from a DC sweep of
       the same part in its own bench rather than from this bench: 89.5 to
       96.7 dB and -2.5 to +3.6 uV over 60 samples (sign-off run of commit
       f497144); the dynamic part that this bench sees is left out of the
       model.
   * - 14
     - level_up took its switching current from the logic's output, hidden by
       the benches' 1 kOhm drivers.
     - medium
     - A local inverter on dvdd (sg13_lv devices) drives the second pull-down;
       benches drive every control line through sg13g2_buf_1.
     - ``make cell-benches``, commit f80df30: the old level_up in the new deck
       still flipped at ss, -40 C, but a rose to 0.10 V while the buffer sank
       its current and y fell in 1.51 ns; the new one falls in 0.74 ns and
       draws at most 0.0023 nA from dvdd.
   * - 15
     - The schematics were grids of lone devices joined by labels.
     - low
     - Every schematic this work touched is drawn with its stacks, pairs and
       mirrors wired: level_up, input_stage, summing_stage and output_stage,
       bias_network typed out by draw_bias_network.py as one column a leg, trim_dac by trim_dac.py as one stack a bit, and the new
       dac_reference with its stacks and pairs side by side.
     - Read as SVG renders of each schematic at the time. level_down,
       input_switches and mid_divider were redrawn later, and output_stage,
       dac_reference, trim_dac and bias_network (whose renders still printed
       names, sizes and body labels over each other) were redrawn again, with
       trim_dac.py and draw_bias_network.py changed to type them out. Every
       netlist stayed the same device for device (compared with instance order
       and internal net names normalised), ``make cell-benches`` printed the
       same figures, and ``signoff sim ... quiescent --corner tt --samples 0``
       printed 162.67 uA before and after. The pictures are in
       doc/schematics/, from ``make schematics``.

Review of the offset, DAC and level-shifter change
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 16
     - With long diodes for vcn and vcp, at ff, 125 C, 3.6 V MN12 and MP8
       leave saturation and the gain falls back to about 64 dB.
     - high
     - Dense short diodes for the cascode biases, wider cascodes, output PMOS
       80u/1u (note: cascodes out of saturation at the fast corner).
     - ``make margins`` and the openloop bench: see findings 6 and 12.
   * - 17
     - The kit's width mismatch is 3 nm per instance and is not scaled by m, so
       m= DAC cells leave the major-carry sigma near 20 % of a step.
     - high
     - One instance per unit, typed out by a script.
     - Fix as built: each bit is one stack of ten devices with 2^k fingers of
       0.5u, one instance a row, since one instance a unit (1610 devices) made
       a calibration transient and each operating point too slow for CI (note:
       DAC units, one instance each). ``signoff sim ... dac_carry --corner
       tt``, the cells alone: carry sigma 0.0444 step over 200 samples as built
       (commit c6f6f4c), 0.0431 step over 100 samples with one instance a unit
       (not committed); both under 0.05.
   * - 18
     - The replica's step error ignored its mirrors (4.2 % per part), and the
       rppd corners scale the step from 0.891 to 1.123.
     - medium
     - Long mirrors in the replica, step centred at 0.25 mV.
     - ``signoff sim ... dac_replica --corner tt,slow,fast --schematic``,
       commit c6f6f4c, no mismatch: I_ref/(gm1 dV) is 0.0985, 0.0979 and 0.0995
       (the replicas run at a tenth), within 0.8 % of each other; dV is 41.1,
       44.3 and 38.2 mV, so the rppd corners and temperature set the step,
       which sits at 0.237 to 0.270 mV. The 20-sample rows: finding 1.
   * - 19
     - The wider top mirror puts 2 pF on gmir, a pole-zero pair near 12.5 MHz,
       5.4 MHz at the lower rail with code 0 at fast.
     - low
     - None needed while the margin holds 50 deg; the Miller switches were made
       smaller (NMOS 2u, PMOS 4u) for about 2 deg more.
     - See finding 11.

Review of a separate comparator stage (not adopted)
----------------------------------------------------

The first comparator bench started each decision from a DC operating point
with the Miller capacitors' plates floating, and showed +0.53 and -0.85 mV of
threshold at tt. A separate comparator stage was planned against it and
reviewed. The review showed that the diagnosis could not explain the
figures, and a later bench that runs the previous decisions as real 16 us
slots from a reset state gave 0.012 mV at tt (see finding 13), so the plan
was dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 20
     - The coupling of out's recovery through Cgd that the plan blamed is worth
       10 to 24 uV, 30 to 80 times less than measured.
     - medium
     - Find the cause first.
     - ``signoff sim ... comparator`` variants at tt on the netlists of commit
       4c68298: no load at all, +0.54 and -0.88 mV; Miller capacitors shrunk to
       5u x 5u, +0.008 and -0.015 mV. The memory sat in the Miller plates as the
       DC operating point left them (note: comparator bench started from a DC
       operating point).
   * - 21
     - The vqp and vqn replicas at 5 uA add 8 uA in run.
     - low
     - Budget corrected: 5 uA replicas are kept, since the reset pushes the
       right branch's currents into them.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c: 162.7
       uA at tt, with the DAC reference.
   * - 22
     - At the end of calibration the output stage turns on with its gates at
       the last decision's extreme, a rail glitch and milliamps for 1 to 2 us.
     - low
     - None: it applies to the stage that was not built. In the design as built
       the output stage drives out through calibration and Sm closes on bit 0's
       charge, which the settling row covers.
     - ``signoff run signoff/dactrimopamp.toml -j 8`` on commit c6f6f4c:
       settling 132.33 to 132.90 us over 9 calibration transients (limit 200
       us).
   * - 23
     - A Miller plate that starts outside the rails stays on its Sm clamp and
       pushes about 20 uV into later decisions.
     - low
     - Covered by the comparator bench's previous decisions and the
       calibration transients.
     - See finding 13 and the calibration rows.

Review of Miller switches closed in the reset cycle (not adopted)
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 24
     - With the plates tied to out in the reset cycle the output sees its gates
       through Cm and recovers with a 3 us time constant, so the memory stays.
     - medium
     - Tie each plate to its own gate instead. Tried: 0.013 mV at tt against
       0.012 mV without it, so it was not adopted.
     - ``signoff sim ... comparator --corner tt`` on the netlists of commit
       4c68298 with and without plate switches.
   * - 25
     - Every rst rise would give a milliamp pulse and forward-biased junctions.
     - low
     - Not adopted (finding 24).
     - None.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of
process, supply, temperature and passives in signoff/crossings/crossings.toml
(slow_hot: ss, 3.0 V, 125 C, wcs; fast_hot_low: ff, 3.0 V, 125 C, bcs; ss_bcs:
ss, 3.0 V, -40 C, bcs; ff_wcs: ff, 3.6 V, 125 C, wcs) and at fast_cold (ff,
3.6 V, -40 C, bcs), with ``make crossings`` (``signoff sim
signoff/crossings/crossings.toml swing margins comparator stability trim
--corner ... --samples 0 --schematic``) on commit cf5c418, before the Miller
capacitors grew, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Bench
     - Result
     - Action
   * - stability
     - Least phase margin 48.3 deg at fast_cold (code 0, 2.7 V of common
       mode), 51.0 at ss_bcs, 54.7 at fast_hot_low, 58.3 at ff_wcs, 61.5 at
       slow_hot. With Miller capacitors of 80u x 80u (commit 9a917d8):
       52.2 deg at fast_cold in the sign-off run of commit c6f6f4c. With the
       nulling resistors and wire loads (commit 7c21f21): 67.9 deg at
       fast_cold in the sign-off run of commit f58811a, 69.1 at ss_bcs and
       70.3 at fast_hot_low; the other crossings were not run again.
     - Mended; fast_cold is a corner of dactrimopamp.toml with its own row,
       phase_margin_fast_cold.
   * - swing
     - Headroom at most 34.7 mV high and 16.2 mV low (slow_hot and ss_bcs at
       125 C; the row sets its own two temperatures, so only process, supply
       and passives cross here).
     - None needed (limit 150 mV).
   * - margins
     - Least Vds - Vdsat at mid-supply 46.5 mV (fast_hot_low) to 121 mV
       (slow_hot); at the rails only the tails of the pair that is off leave
       saturation (down to -50.0 mV at ff_wcs), as at fast and slow.
     - None needed: that pair carries no signal there.
   * - comparator
     - Decision threshold 0.0086 mV at slow_hot, 0.0133 at fast_cold and
       fast_hot_low, 0.0164 at ss_bcs and 0.0195 at ff_wcs.
     - None needed (0.05 mV).
   * - trim
     - ``signoff sim signoff/crossings/crossings.toml trim --corner ...
       --samples 4``, commit 4852299, four mismatch samples at each crossing:
       dac_step at most 0.307 mV at slow_hot, 0.310 at ff_wcs, 0.254 at
       fast_hot_low, 0.244 at fast_cold and 0.242 at ss_bcs; dac_span at least
       13.87 mV (ss_bcs) and 13.96 mV (fast_cold); search_offset at most 0.140
       mV; no failed analysis.
     - None needed (0.35 mV and 12 mV); four samples a crossing, not the twenty
       of the rows.

Model, logic and flow
---------------------

The rows of the model, the logic and the flow were met in the sign-off run
that CI made on a fresh clone of commit f497144 (``signoff run
signoff/dactrimopamp.toml -j 8``), and each planted fault was caught there.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Check
     - Result
     - Action
   * - model_agreement
     - The noiseless model's code against the transistor search on DC
       operating points of the same netlist, 20 samples at each of tt, slow
       and fast: code_error 0 on 58 samples and 1 on slow samples 10 and 14,
       where the part sits within about 10 uV of a decision level (the search
       decides at balance; the model at its static threshold, from bit weights
       measured one at a time).
     - None needed (at most one code).
   * - decision noise
     - From ``.noise`` with the inputs on the divider through S3 and S4,
       averaged over the 13 us of a decision above 1/112 us: 7.7 to 11.1 uV
       rms, so 3 sigma is at most 33 uV against the 50 uV of the budget. An
       estimate; ngspice has no noise in transient. The divider's rhigh and
       the reference's rppd make noise in every run (checked by the bench).
     - None needed.
   * - residual-mc
     - 10,000 drawn parts a corner with decision noise: sigma 0.075, 0.080 and
       0.070 mV at tt, slow and fast, largest 0.158, 0.185 and 0.158 mV, none
       over 0.5 mV; the 20 transistor searches give 0.058, 0.100 and 0.053
       mV. Ratios 1.28, 0.80 and 1.32, inside the scatter of a sigma from 20
       samples; pooled 0.075 against 0.077 mV.
     - None needed.
   * - logic_bench
     - failures = 0 over 243,061 checks in 1,291 searches: the offset sweep,
       thresholds of plus and minus a quarter step, bias_ok late or held low,
       en dropped at 39 points in every slot, the clock stopped at 10 points.
       A slip that reads cmp after one synchroniser stage instead of two is
       not caught, since the modelled comparator is steady within a slot.
     - None; the slip changes only the latency of the decision.
   * - logic_reset
     - unknown_outputs = 0 over 4,547 checks: en falling from unknown with the
       clock stopped or running, en low from time 0, and 60 falls at seeded
       points. With en high from power-up the outputs stay unknown until en
       falls, so the datasheet asks for en low while dvdd comes up.
     - Datasheet note.
   * - flow
     - Stock ORFS flow of trim_search (``bash flow/run.sh``): 131 cells,
       2,237 um2 of cells on a 110 um die; 0 routing and antenna violations;
       worst setup slack 798.6 ns at slow, worst hold slack 0.129 ns at fast,
       each with a 5 % derate and the flow's own extraction. The flow's
       ``make lvs`` fails as installed and is not run.
     - None needed.
   * - faults
     - class_ab_replica_length (NA1 typed out 5u long in
       draw_bias_network.py) fails quiescent_current; dac_bits_reversed (the
       DAC's code lines in ascending order, which reverses the model's bit
       weights: w0 16.18 mV and w6 0.25 mV at tt in ``signoff sim ... model
       --corner tt --samples 0`` on a patched copy) fails function_typical;
       settle_raw_bias_ok fails logic_bench; pmos_pair_drains_swapped fails
       the LVS of input_stage in its own configuration.
     - None needed.

Review of the signed-off circuit
--------------------------------

The circuit signed off on commit f497144 was read again as netlists,
layouts and waveforms, with single runs outside its benches. The findings
below are the ones mended on the schematics before the remaining cells are
drawn; the layout findings and the stale crossings follow with the drawing
and the power-down mode. Numbers continue from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 26
     - Least phase margin 52.2 deg at fast_cold (code 0, common mode 2.7 V),
       2.2 deg above the limit. The output pole (about 1.35 MHz) sits 1.4
       times above the crossover, and the Miller switches' 0.7 to 3 kOhm
       make a zero far above it.
     - medium
     - RZ1 and RZ2, rppd 1u x 23u (6.0 kOhm at typical, 5.3 kOhm at bcs and
       -40 C), between each Miller capacitor and its switch. No change in
       quiescent current. Sizes scanned from 3 to 8 kOhm (note: phase margin
       at fast and cold).
     - ``signoff sim ... stability --corner tt,slow,fast,fast_cold --samples
       0`` on commit 7c21f21, wire loads in place: least margin 74.0 deg at
       tt, 77.1 at slow, 69.9 at fast and 67.9 at fast_cold (all at code 0,
       common mode 2.0 to 2.8 V). Two mismatch samples at fast_cold, with the
       resistors' own mismatch: 69.8 and 69.2 deg. Crossings ss_bcs 69.1 and
       fast_hot_low 70.3 deg. Calibration at tt, three samples, same commit:
       residual 0.007 to 0.049 mV, settling 132.08 to 132.58 us. quiescent
       162.67 uA at tt, as before. ``signoff run signoff/dactrimopamp.toml
       -j 8`` in ``.ci/run`` on a fresh clone of commit f58811a: least margin
       74.0, 77.1, 69.9 and 67.9 deg at tt, slow, fast and fast_cold;
       ugf_ratio at most 1.198 (slow); residual offset at most 0.112 mV and
       settling at most 132.58 us over the nine calibration transients.
   * - 27
     - dac_reference is a self-biased follower loop with a start-up kick, and
       no bench opened its loop or started it from 0 V; in the calibration it
       started from an operating point steered by .nodeset lines inside the
       cell.
     - medium
     - The guesses leave the cell. The benches whose operating points failed
       without them carry them (nodesets.sp inline; swing and psrr through
       benches/reference_guesses.inc). A startup bench ramps dvdd and then
       avdd from 0 V with no guesses, raises en and ibias, and reads the
       channel current of one DAC unit; the stability bench opens the loop at
       the gate of the follower XMF (notes: guesses inside a product cell,
       start-up bench from 0 V, phase margin of the DAC reference loop).
     - ``signoff sim ... startup --corner tt,slow,fast --samples 0`` on commit
       ef310b9: reference_ready_us 10.0, 9.0 and 11.9 us (row at most 30 us),
       the unit current within 0.002 % of its final level at the second
       decision. The reference part of the stability bench on commit d15bcd1:
       reference_pm_deg 64.7 deg at tt, 71.9 at slow, 58.1 at fast and 60.0
       at fast_cold (row at least 45 deg), crossover 74 to 123 kHz.
       Calibration at tt without the cell's guesses (``make calibration``,
       two samples of seed 2, commit f58811a): codes 75 and 67, residual
       0.061 and 0.114 mV, reference_ready_us 9.8 and 10.1 us.
       The same sign-off run on commit f58811a: reference_ready_us 10.0, 9.1,
       11.8 and 6.5 us at tt, slow, fast and fast_cold; reference_pm_deg 64.7,
       71.9, 58.2 and 60.0 deg.
   * - 28
     - The comparator bench stopped on a syntax error, because nodesets.inc
       sets guesses on cm and inn, which the deck lacked; its figures
       predated the replica DAC and the 9.6 pF Miller capacitors.
     - medium
     - The amplifier's inputs in the deck are named cm and inn, as in the DC
       benches.
     - ``signoff sim signoff/dactrimopamp.toml comparator --corner
       tt,slow,fast,fast_cold --samples 0`` on commit c956e69 (replica DAC,
       nulling resistors, wire loads and the new level_down): decision
       threshold 0.0164 mV at tt, 0.0195 at slow, 0.0117 at fast and 0.0180 at
       fast_cold, against the 0.05 mV of the dead-zone budget; balance 0.033
       to 0.048 mV; no failed analysis. About 11 minutes of one core at tt.
   * - 29
     - Only out carried an estimated wire load. 100 fF on gp and gn and
       200 fF on the DAC's summing-node lines took 0.23 deg off the least
       margin at fast_cold.
     - low
     - A floor plan of the whole IP (doc/floorplan.md) with every net between
       cells routed in it, and a plain capacitor on each at the level where
       the net is seen whole: 3 fF (bias_ok) to 258 fF (cal), from Magic's
       extraction of minimum Metal2 and Metal3 tracks with the kit's rules
       (``make wire-cap``: 0.22 fF/um for analog lines at twice the minimum
       space, 0.46 fF/um for control lines at minimum pitch).
     - The stability and calibration runs of finding 26 include them.
       The sign-off run of commit f58811a meets every row with them.
   * - 31
     - Three checks could pass silently: run_logic.py took a testbench that
       ran no checks; psrr.sp printed a vanishing response as a huge
       rejection; loop_gain.py read a wrapped phase as more than 180 deg of
       margin.
     - medium
     - run_logic.py fails on a count of zero checks and on a count line that
       is missing, repeated or garbled, and prints figures only when both
       testbenches are sound. psrr.sp prints no figure below a response of
       -160 dB (10 nV a volt). loop_gain.py raises an error on a margin
       outside 0 to 180 deg.
     - ``make unit-tests``: test_run_logic.py (cases logic_zero_checks,
       logic_no_count, logic_garbled_count, each failing the old code),
       test_psrr.py (the deck itself in ngspice around stand-in buffers:
       90.46 dB on a sound one, no figure at -220 dB or without a response;
       the old deck printed 220 dB), test_loop_gain.py (cases
       loop_wrapped_phase at 415 deg and loop_negative_margin at -7.2 deg).
       ``signoff sim ... psrr --corner tt --samples 0``: 107.68 dB before
       and after.
   * - 37
     - test_model.py passed with the comparator level doubled (10 mV
       tolerance around 11 mV), never asserted sigma_mv and p999_mv, and drew
       from two identical samples.
     - low
     - The comparator level is read from ramped sweeps and checked to
       0.01 mV; sigma_mv and p999_mv are asserted on known draws, with a case
       where the 99.9 % point differs from the largest; the draw test uses
       samples of 0.25 and 1 mV.
     - Each mutation tried on a copy against the mended tests, each caught:
       comparator level doubled in measure.py, sigma_mv and p999_mv each
       doubled, the draw always taking the first sample or the last, and the
       offset spread forced to zero. The first four passed the old tests;
       the last two were not tried on them.
   * - 42
     - With dvdd up and avdd at 0 V, level_down's dvdd inverter turned its
       grounded input into a high output, so bias_ok and cmp read high and a
       search with en high latched code 127 and raised ready.
     - high
     - A second avdd inverter (M8, M9, 2 um long so it draws little at its
       threshold) and a second dvdd inverter, so y follows a through nodes that
       are low while avdd is absent (note: level_down read high while avdd was
       absent). No static current in run.
     - benches/cells/level_down.sp on commit ccdabbc at tt, slow and fast: y
       with avdd at 0 V below 1.2 uV (1.2 V before), threshold 1.59 V at tt
       (1.64 V before), delays 2.0 to 3.4 ns. The startup bench's late case
       (en up and avdd gone, avdd back 200 us after en) on commit ef310b9 at
       tt, slow and fast: ready_before_avdd 0, ready 147 to 148 us after avdd
       rises, final code 63. Rows late_avdd_ready (at most 0) and
       late_avdd_search (at least 128 us, one whole search): in the sign-off
       run of commit f58811a ready_before_avdd is 0 and ready rises 146 to
       148 us after avdd at tt, slow, fast and fast_cold.
   * - 49
     - Logic view from kit buffers, 5 ns steps: en to ready 65.5 us; x
       band doubled edges.
     - low
     - One threshold, half of dvdd.
     - logic_view_ready, sign-off run of 4db4b0b: 131.50 us at every corner;
       late avdd 148 us (was 146).
