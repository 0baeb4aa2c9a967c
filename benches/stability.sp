* stability: loop gain of the unity-gain buffer with 10 kOhm and 100 pF to mid-supply
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/benches/run_mode.inc

* buffer at mid-supply; the loop is broken between out and inn by vbreak
vin in_s 0 {vdd/2}
rin in_s inp 1k
xdut avdd dvdd 0 inp inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cmp bias_ok_l dactrimopamp_analog
vbreak inn out dc 0 ac 1
rload out mid 10k
cload out mid 100p

.control
set num_threads=1
let fu = -1
let phase = 1000
ac dec 40 10 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fu when loop_db=0 fall=1
meas ac phase find loop_phase when loop_db=0 fall=1
* both measures must have found the crossing
if phase > 999
  let fu = -1
end
if fu > 0
  let pm = 180 + phase
  let fu_mhz = fu/1e6
  echo "pm_deg = $&pm"
  echo "crossover_mhz = $&fu_mhz"
end
.endc
.end
