* offset: untrimmed offset and the trim span at mid-supply, on DC operating points
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

* run mode; a DC servo on in_n holds out at mid-supply, so the offset is v(inn) - v(cm)
vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
* The servo has no capacitor: a DC analysis needs none, and when Newton fails
* the transient operating point that ngspice falls back on then settles the
* loop instead of holding it open.
eservo inn cm out mid 1

* A 1 TOhm shunt from every node to ground lets Newton converge at slow, as in
* the trim bench; it moves the offset by well under 1 nV.
.option rshunt=1e12


* initial guesses, after the last element (see nodesets.inc)
.include $ROOT/benches/nodesets.inc
.control
set num_threads=1
let failed = 0
let got = 0
let logic = 0
let at64 = 0
let at0 = 0
let at127 = 0

* code 64, as run_mode.inc sets it
destroy all
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let logic = v(dvdd)
let at64 = (v(inn) - v(cm))*1000

* code 0; a failed operating point leaves only the const plot, so got stays 0
alterparam s_c6 = 0
reset
destroy all
let got = 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let at0 = (v(inn) - v(cm))*1000

* code 127
foreach line c6 c5 c4 c3 c2 c1 c0
  alterparam s_$line = 1
end
reset
destroy all
let got = 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let at127 = (v(inn) - v(cm))*1000

* The search can null the offset only if zero lies between the two ends of
* the span; the margin is the distance from zero to the nearer end.
echo "failed_analyses = $&failed"
if failed = 0
  let low_end = at0
  let high_end = at127
  if at127 < at0
    let low_end = at127
    let high_end = at0
  end
  let margin = -low_end
  if high_end < margin
    let margin = high_end
  end
  let span_low = abs(at0 - at64)
  let span_high = abs(at127 - at64)
  echo "untrimmed_offset_mv = $&at64"
  echo "span_low_mv = $&span_low"
  echo "span_high_mv = $&span_high"
  echo "span_margin_mv = $&margin"
end
.endc
.end
