* dac_review: one step of the trim DAC against gm1 and the unit current
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

* run mode, code 64 from run_mode.inc and then 63; a DC servo holds out at mid-supply
vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
* The servo has no capacitor: a DC analysis needs none, and when Newton fails
* the transient operating point that ngspice falls back on then settles the
* loop instead of holding it open.
eservo inn cm out mid 1


* initial guesses, after the last element (see nodesets.inc)
.include $ROOT/benches/nodesets.inc
.control
set num_threads=1
let failed = 0
let got = 0
let at64 = 0
let at63 = 0
let gm1 = 0
let unit = 0
let logic = 0

* code 64; gm1 and the unit current at this operating point
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let logic = v(dvdd)
let at64 = v(inn)
let gm1 = @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[gm] + @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[gm]
let unit = abs(@n.xdut.xamp.xdac.xpu0_9.nsg13_hv_pmos[ids])

* code 63; older plots destroyed, so a failed operating point leaves got at 0
alterparam s_c6 = 0
foreach line c5 c4 c3 c2 c1 c0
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
let at63 = v(inn)

echo "failed_analyses = $&failed"
if failed = 0
  let step = abs(at64 - at63)
  let step_mv = step*1000
  let gm1_us = gm1*1e6
  let unit_na = unit*1e9
  let ratio = step*gm1/unit
  echo "dac_step_63_64_mv = $&step_mv"
  echo "gm1_us = $&gm1_us"
  echo "unit_na = $&unit_na"
  echo "step_gm1_per_unit = $&ratio"
end
.endc
.end
