* openloop: gain and unity-gain frequency over the input common mode, full load
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/benches/run_mode.inc

* input at the common mode plus the AC drive; a DC servo on inn holds out at mid-supply
vcm cm 0 {vdd/2}
vac inp cm dc 0 ac 1
xdut avdd dvdd 0 inp inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cmp bias_ok_l dactrimopamp_analog
rload out mid 10k
cload out mid 100p
rservo out outlp 1meg
cservo outlp 0 1
eservo inn cm outlp mid 1

* A 1 TOhm shunt from every node to ground helps the operating points at each
* common mode converge; it draws at most 3.6 pA from a node.
.option rshunt=1e12

.control
set num_threads=1
let ugf_low = 1e12
let ugf_high = 0
let ugf_mid = 0
let gain_mid = 0
let gain_low = 1e3
let gdc = 0
let ugf = 0
let supply = 0
let logic = 0
let vcommon = 0
let point = 0
let bit = 0
let failed = 0

* run mode at code 64 and mid-supply; a failed operating point leaves supply 0
op
let supply = v(avdd)
let logic = v(dvdd)
if supply = 0
  let failed = failed + 1
end

* codes 64, 0 and 127; common mode from avss to avdd in twelve steps
foreach code 64 0 127
  let bit = 64
  foreach source vc6 vc5 vc4 vc3 vc2 vc1 vc0
    let level = 0
    if floor($code/bit) % 2 = 1
      let level = logic
    end
    alter $source dc = $&level
    let bit = bit/2
  end
  let point = 0
  while point <= 12
    let vcommon = supply*point/12
    alter vcm dc = $&vcommon
    * With the older plots gone, a point whose operating point fails leaves only
    * the const plot, so the measures below cannot read a previous point.
    destroy all
    ac dec 20 1 100meg
    * sentinels in the current plot, so a failed measure cannot leave an old value
    let gdc = -1000
    let ugf = -1
    meas ac gdc find vdb(out) at=1
    meas ac ugf when vdb(out)=0
    if gdc < -999
      let ugf = -1
    end
    if ugf < 0
      let failed = failed + 1
    else
      echo "ugf_at_code_$code" = $&ugf "cm" $&vcommon "gain" $&gdc
      if ugf > ugf_high
        let ugf_high = ugf
      end
      if ugf < ugf_low
        let ugf_low = ugf
      end
      if gdc < gain_low
        let gain_low = gdc
      end
      if $code = 64
        if point = 6
          let ugf_mid = ugf
          let gain_mid = gdc
        end
      end
    end
    let point = point + 1
  end
end

* A point whose operating point or crossing failed leaves the figures unprinted.
echo "failed_points = $&failed"
if failed = 0
  let ratio = ugf_high/ugf_low
  let ugf_mhz = ugf_mid/1e6
  echo "ugf_ratio = $&ratio"
  echo "ugf_mhz = $&ugf_mhz"
  echo "gain_db = $&gain_mid"
  echo "gain_min_db = $&gain_low"
end
.endc
.end
