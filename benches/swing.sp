* swing: output against each rail with the inputs overdriven, 10 kOhm to mid-supply
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/benches/run_mode.inc

* open loop, 100 mV of differential drive around mid-supply through 1 kOhm
vinp inp_s 0 {vdd/2+0.1}
rinp inp_s inp 1k
vinn inn_s 0 {vdd/2}
rinn inn_s inn 1k
xdut avdd dvdd 0 inp inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cmp bias_ok_l dactrimopamp_analog
rload out mid 10k
cload out mid 100p

* the DAC reference's guesses, after the last element (note: initial guesses
* inside a product cell)
.include $ROOT/benches/reference_guesses.inc

.control
set num_threads=1
let failed = 0
let got = 0
let high = 0
let low = 0
let half = 0
let above = 0

* older plots destroyed, so a failed operating point leaves got at 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let high = (v(avdd) - v(out))*1000
let half = v(avdd)/2
let above = half + 0.1
alter vinp dc = $&half
alter vinn dc = $&above
destroy all
let got = 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let low = v(out)*1000
echo "failed_analyses = $&failed"
if failed = 0
  echo "headroom_high_mv = $&high"
  echo "headroom_low_mv = $&low"
end
.endc
.end
