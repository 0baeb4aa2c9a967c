* psrr: DC rejection of avdd at the unity-gain buffer's output
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/dactrimopamp.spice
.include $ROOT/benches/run_mode.inc

* buffer at a fixed input; the load returns to a fixed mid-supply
vin in_s 0 {vdd/2}
rin in_s inp 1k
xdut avdd dvdd 0 inp out out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cmp bias_ok_l dactrimopamp_analog
rload out mid 10k
cload out mid 100p

.control
set num_threads=1
let upper = 0
let lower = 0
op
let base = v(avdd)
let up = base + 0.05
let down = base - 0.05
alter vavdd dc = $&up
op
let upper = v(out)
alter vavdd dc = $&down
op
let lower = v(out)
let moved = abs(upper - lower)
let psrr = db(0.1/moved)
echo "psrr_db = $&psrr"
.endc
.end
