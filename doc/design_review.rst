Design review
=============

The plan was reviewed before design by readers who had no part in it, each
working concrete cases through it by hand. Their findings reduce to the eight
below. Every fix is in the design; the last column says which test or run covers
each finding and what it gave. Runs named ``make review`` and ``make late-ibias``
are single runs at typical without mismatch, outside CI; ``signoff run`` is the
whole sign-off run that CI makes.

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
     - ``make review`` (dac_review, tt): step from code 63 to 64 0.265 mV,
       gm1 96.3 uS, unit 12.85 nA, step x gm1 / unit 1.99. trim bench at tt
       without mismatch: largest step 0.265 mV.
   * - 2
     - An always-on half-unit cell shifts trial and applied levels alike, so the
       search truncates. With a 0.25 mV step and +0.36 mV offset it ends 0.235 mV
       off, and the budget term grows to a whole step.
     - high
     - The half-unit cell is steered by cal: to the mirror side during the
       search, to the output side in run. Each threshold then lies 0.53 of a
       step below its applied level.
     - trim bench in ``signoff run`` on commit 98b1050, tt samples 1 to 3:
       residuals of 0.12, 0.24 and 0.05 of a step. The logic bench with a modelled offset and the
       noiseless model are not built yet.
   * - 3
     - level_down's first inverter sits at its threshold in run, because out
       rests at mid-supply. It would add about 100 uA to the quiescent current.
     - high
     - The comparator copy is powered only while cal is high, with its input
       node held high while off.
     - quiescent bench in ``signoff run`` on commit 98b1050, tt, without
       mismatch: level_down_na = 0.001 nA in
       run, iq 146.2 uA.
   * - 4
     - If ibias arrives after en, the first decisions see an unbiased amplifier
       whose output rests at mid-supply, and the search can end two codes off
       while ready still rises.
     - medium
     - bias_ok from a mirrored ibias leg holds the settle slot.
     - ``make late-ibias`` (calibration, tt, ibias 20 us after en): ready
       149.5 us after en (131.5 us with ibias on time), code 64, residual
       0.083 mV, settled in 150.4 us. The logic bench holding bias_ok low is not
       built yet.
   * - 5
     - level_up is weakest at avdd 3.6 V, dvdd 1.08 V, ss, -40 C, where a
       shifter sized at 3.0 V does not flip.
     - medium
     - 6 um pull-down devices, three times the cross-coupled PMOS current at
       that crossing. The second pull-down is driven by a local inverter on
       dvdd, so the logic's output cell drives only gates and never sinks the
       switching current.
     - ``make cell-benches`` (level_up deck, input through sg13g2_buf_1,
       outputs loaded like cal and cal_n) on commit f80df30: switches at that
       crossing, delays 1.14 ns (y rising) and 0.74 ns (y falling), static
       current below 0.01 nA. The deck sets the ss model parameters on top of
       the typical section.
   * - 6
     - gm2 from a small Iq puts the output NMOS gate near 0.45 V at ff and
       125 C, which leaves no room for the folding source and cascode under it.
     - medium
     - Iq 60 uA, output devices sized for a Vgs of at least 0.65 V at fast.
     - Not run yet: the operating-point margins at fast. The openloop bench runs
       at fast in ``signoff run``.
   * - 7
     - With 20 uA folding sources the PMOS pair's 4x tail at the lower rail cuts
       off the branch that feeds the floating source, and the unity-gain
       frequency collapses near the rail.
     - high
     - Folding sources of 30 uA, summing stage 60 uA.
     - ``signoff run`` on commit 98b1050 (openloop bench at tt, without
       mismatch), common mode 0 V and 3.3 V: code 0 0.852 and 0.874 MHz, code 64
       0.853 and 0.879 MHz, code 127 0.853 and 0.883 MHz; ratio over all codes
       and 13 common modes 1.162. At slow the same bench gave no value: its
       operating points below a common mode of 1.25 V do not converge, so the
       row is open there (signoff/pending).
   * - 8
     - A unit current fixed by ibias cannot hold both DAC rows at the crossings:
       slow and hot gives a 0.36 mV step, fast and cold a 12.07 mV span.
     - medium
     - Unit current from a replica of the input devices, following gm1 within
       ±10 %.
     - Not built yet: the unit current still comes from ibias through a mirror.
       The trim bench at ss 125 C and ff -40 C has not been run.
