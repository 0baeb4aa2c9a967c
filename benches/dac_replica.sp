* dac_replica: the reference current of the trim DAC against gm1 dV, and the step it gives
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

* run mode, code 64 from run_mode.inc and then 63; a DC servo holds out at mid-supply
vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
rservo out outlp 1k
cservo outlp 0 1
eservo inn cm outlp mid 1


* initial guesses, after the last element (see nodesets.inc)
.include $ROOT/benches/nodesets.inc
.control
set num_threads=1
let failed = 0
let got = 0
let logic = 0
let at64 = 0
let at63 = 0
let gm1 = 0
let dv = 0
let iref = 0
let unit = 0

* code 64: gm1, dV, the reference current and the unit current
* The reference units supply what the replica halves sink at vr: the N half's
* difference NB - PLB and the P half's through the sum mirror NS2.
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let logic = v(dvdd)
let at64 = v(inn)
let gm1 = @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[gm] + @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[gm]
let dv = v(xdut.xamp.xref.mid) - v(xdut.xamp.xref.lo)
let iref = abs(@n.xdut.xamp.xref.xnb0.nsg13_hv_nmos[ids]) - abs(@n.xdut.xamp.xref.xplb4.nsg13_hv_pmos[ids])
let iref = iref + abs(@n.xdut.xamp.xref.xns20.nsg13_hv_nmos[ids])
let unit = (abs(@n.xdut.xamp.xdac.xpa6.nsg13_hv_pmos[ids]) + abs(@n.xdut.xamp.xdac.xpb6.nsg13_hv_pmos[ids]))/64

* code 63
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
  let dv_mv = dv*1000
  let iref_ua = iref*1e6
  let unit_na = unit*1e9
  let iref_per_gm1_dv = iref/(gm1*dv)
  let step_gm1_per_2iu = step*gm1/(2*unit)
  let unit_per_gm1 = unit_na/gm1_us
  echo "gm1_us = $&gm1_us"
  echo "dv_mv = $&dv_mv"
  echo "iref_ua = $&iref_ua"
  echo "unit_na = $&unit_na"
  echo "iref_per_gm1_dv = $&iref_per_gm1_dv"
  echo "unit_na_per_gm1_us = $&unit_per_gm1"
  echo "dac_step_63_64_mv = $&step_mv"
  echo "step_gm1_per_2iu = $&step_gm1_per_2iu"
end
.endc
.end
