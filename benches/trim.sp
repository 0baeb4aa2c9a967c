* trim: the search on DC operating points, the DAC's steps, untrimmed and rail offsets
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

* amplifier with its full load; a servo on in_n holds out at mid-supply
* The common mode is mid-supply at s = 0, avss at s = 1 and avdd at s = -1,
* so a DC sweep from 0 walks to either rail.
vsweep s 0 0
bcm cm 0 v={vdd/2}*(1 - v(s))
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
* The servo has no capacitor: a DC analysis needs none, and when Newton fails
* the transient operating point that ngspice falls back on then settles the
* loop instead of holding it open.
eservo inn cm out mid 1

* A 1 TOhm shunt on every node lets the sweeps to the rails converge at slow.
.option rshunt=1e12


* initial guesses, after the last element (see nodesets.inc)
.include $ROOT/benches/nodesets.inc
.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and survive
* the analyses below.
let failed = 0
let got = 0
let logic = 0
let code = 0
let trial = 64
let try = 0
let setting = 0
let bit = 0
let level = 0
let seen = 0
let residual = 0
let low_rail = 0
let high_rail = 0
let rail = 0
let step = 0
let delta = 0
let span_low = 0
let span_high = 0
let span = 0
let untrimmed = 0
let residual_steps = 0
let offset = vector(128)
let low_rail_cm = 0
let high_rail_cm = 0

* Each analysis starts with the older plots destroyed, so a failed one leaves
* got at 0 instead of the figures of the one before.

* run mode at code 64, as run_mode.inc sets it, to read the dvdd level
destroy all
let got = 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let logic = v(dvdd)

* search: the trial bit stays while the offset seen in cal is still positive
alterparam s_cal = 1
while trial >= 1
  let try = code + trial
  let bit = 64
  foreach line c6 c5 c4 c3 c2 c1 c0
    let level = 0
    if floor(try/bit) % 2 = 1
      let level = 1
    end
    alterparam s_$line = $&level
    let bit = bit/2
  end
  reset
  destroy all
  let got = 0
  op
  let got = v(avdd)
  if got = 0
    let failed = failed + 1
  end
  let seen = v(inn) - v(cm)
  if seen > 0
    let code = try
  end
  let trial = trial/2
end

* DAC steps, run mode, mid-supply
* A step from c to c+1 depends only on the lowest zero bit of c, so each of
* the seven carries is measured where it first occurs (2^k - 1 to 2^k).
alterparam s_cal = 0
foreach number 0 1 2 3 4 7 8 15 16 31 32 63 64 127
  let setting = $number
  let bit = 64
  foreach line c6 c5 c4 c3 c2 c1 c0
    let level = 0
    if floor(setting/bit) % 2 = 1
      let level = 1
    end
    alterparam s_$line = $&level
    let bit = bit/2
  end
  reset
  destroy all
  let got = 0
  op
  let got = v(avdd)
  if got = 0
    let failed = failed + 1
  end
  let offset[$number] = (v(inn) - v(cm))*1000
end
foreach low 0 1 3 7 15 31 63
  let delta = abs(offset[$low + 1] - offset[$low])
  if delta > step
    let step = delta
  end
end
let span_low = abs(offset[0] - offset[64])
let span_high = abs(offset[127] - offset[64])
let span = span_low
if span_high < span_low
  let span = span_high
end
let untrimmed = abs(offset[64])

* residual in run, with the searched code
let bit = 64
foreach line c6 c5 c4 c3 c2 c1 c0
  let level = 0
  if floor(code/bit) % 2 = 1
    let level = 1
  end
  alterparam s_$line = $&level
  let bit = bit/2
end
reset
destroy all
let got = 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let residual = abs(v(inn) - v(cm))*1000
let residual_steps = residual/step

* offsets at the two rails, same code
* A cold operating point at a rail can fail or land on a false state, so each
* rail is reached by a sweep of 100 steps from mid-supply; a sweep cut short
* counts as failed.
destroy all
let got = 0
dc vsweep 0 1 0.01
let got = length(v(cm))
if got < 101
  let failed = failed + 1
end
let low_rail_cm = v(cm)[100]
let low_rail = abs(v(inn)[100] - v(cm)[100])*1000
destroy all
let got = 0
dc vsweep 0 -1 -0.01
let got = length(v(cm))
if got < 101
  let failed = failed + 1
end
let high_rail_cm = v(cm)[100]
let high_rail = abs(v(inn)[100] - v(cm)[100])*1000
let rail = low_rail
if high_rail > low_rail
  let rail = high_rail
end

echo "failed_analyses = $&failed"
if failed = 0
  echo "code = $&code"
  echo "low rail at cm = $&low_rail_cm V, high rail at cm = $&high_rail_cm V"
  echo "residual_offset_mv = $&residual"
  echo "residual_in_steps = $&residual_steps"
  echo "rail_offset_mv = $&rail"
  echo "dac_step_mv = $&step"
  echo "dac_span_mv = $&span"
  echo "untrimmed_offset_mv = $&untrimmed"
end
.endc
.end
