* comparator: input-referred decision threshold of one calibration decision
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

* The amplifier's inputs are cm and inn, as in the DC benches, so that every
* guess in nodesets.inc finds its node. They reach mid-supply through their own
* S3 and S4, as in calibration. The cm side has the test offset in series:
* vtest holds it, and eprev adds 1 mV of either sign during the previous
* decisions, so that the one measured starts from their rail. Each decision is
* a 16 us slot with the reset in its first microsecond, as the logic runs them;
* two decisions of the same sign come before the one measured.
.param previous=2
vprevious slots 0 {previous}
rprevious slots 0 1meg
xdiv avdd 0 mid_ip mid_divider
xsw_p avdd 0 pin_p pin_n mid_p cm unused_p cal cal_n input_switches
xsw_n avdd 0 pin_p pin_n mid_ip unused_n inn cal cal_n input_switches
rpin_p pin_p mid 1k
rpin_n pin_n mid 1k
vtest mid_x mid_ip dc 0
vprev prev 0 pulse(1 0 {16u*previous} 10n 10n 1 2)
eprev mid_p mid_x prev 0 1m
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
xdown avdd dvdd 0 cal cal_n out cmp level_down
rload out mid 10k
cload out mid 100p
ccmp cmp 0 5f


* initial guesses, after the last element (see nodesets.inc)
.include $ROOT/benches/nodesets.inc
.control
set num_threads=1
let failed = 0
let logic = 0
let balance = 0
let coarse = 0
let edge = 0
let low = 0
let high = 0
let middle = 0
let decided = 0
let count = 0
let flip_from_low = 0
let flip_from_high = 0
let slots = 0
let sample = 0
let stop = 0

* calibration mode, code 64
op
let logic = v(dvdd)
alterparam s_cal = 1
reset
alter eprev gain = 0
destroy all

* balance: the offset at which out rests at mid-supply, coarse then fine
dc vtest -20m 20m 0.1m
let coarse = -1
meas dc coarse when v(out)=v(mid) cross=1
if coarse = -1
  let failed = failed + 1
end
let low = coarse - 0.2m
let high = coarse + 0.2m
destroy all
dc vtest $&low $&high 0.5u
let balance = -1
meas dc balance when v(out)=v(mid) cross=1
if balance = -1
  let failed = failed + 1
end

* Decision by transient: cmp is read 13 us after the last reset falls, where
* the logic's two-stage synchroniser samples it. Each direction is bisected to
* 1.6 uV over 0.4 mV around the balance.
let slots = v(slots)[0]
let sample = 16u*slots + 14u
alter @vrst[pulse] = [ 1.2 0 1u 1n 1n 15u 16u ]
foreach start -1m 1m
  alter eprev gain = $start
  let low = balance - 0.2m
  let high = balance + 0.2m
  let count = 0
  while count < 8
    let middle = (low + high)/2
    alter vtest dc = $&middle
    destroy all
    let stop = sample + 0.1u
    tran 10n $&stop
    let decided = -1
    meas tran decided find v(cmp) at=$&sample
    if decided < -0.5
      let failed = failed + 1
    end
    if decided > logic/2
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  if $start < 0
    let flip_from_low = (low + high)/2
  else
    let flip_from_high = (low + high)/2
  end
end

echo "failed_analyses = $&failed"
if failed = 0
  let error_low = abs(flip_from_low - balance)*1000
  let error_high = abs(flip_from_high - balance)*1000
  let threshold = error_low
  if error_high > threshold
    let threshold = error_high
  end
  let balance_mv = balance*1000
  echo "balance_mv = $&balance_mv"
  echo "threshold_from_low_mv = $&error_low"
  echo "threshold_from_high_mv = $&error_high"
  echo "threshold_mv = $&threshold"
end
.endc
.end
