* level_up delays and static current

.lib cornerMOShv.lib mos_tt
.include $ROOT/build/xschem/level_up.spice

.param vdd=3.3 dvdd=1.2
.param cload=0.2p cwire=50f

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* logic driver, 1 kOhm and 1 ns edges
va a_s 0 pulse(0 {dvdd} 20n 1n 1n 200n 400n)
ra a_s a 1k

x1 avdd dvdd vss a y y_n level_up

* switch gates plus wire
cy y 0 {cload+cwire}
cyn y_n 0 {cload+cwire}

.option method=gear reltol=1e-4

.control
set num_threads=1
set corner = tt
option temp=27
let run = 0
while run < 2

  * weak crossing: 3.6 V, 1.08 V, mos_ss, -40 C
  * A .lib section cannot be swapped within one run, so the mos_ss values
  * of cornerMOShv.lib are set with alterparam and the circuit is reset.
  if run = 1
    set corner = weak
    alterparam vdd=3.6
    alterparam dvdd=1.08
    alterparam sg13g2_hv_nmos_rsw1=0.7880
    alterparam sg13g2_hv_nmos_mueo=1.1670
    alterparam sg13g2_hv_nmos_dphibo=1.0117
    alterparam sg13g2_hv_nmos_dphibl=0.9004
    alterparam sg13g2_hv_nmos_dphiblw=0.8247
    alterparam sg13g2_hv_nmos_thesatl=1.1610
    alterparam sg13g2_hv_nmos_thesatlw=1.4830
    alterparam sg13g2_hv_nmos_toxo=1.0400
    alterparam sg13g2_hv_nmos_toxovo=1.0400
    alterparam sg13g2_hv_nmos_cjorbot=1.0800
    alterparam sg13g2_hv_nmos_cjorsti=1.0800
    alterparam sg13g2_hv_nmos_cjorgat=1.0800
    alterparam sg13g2_hv_pmos_rsgo=-0.0510
    alterparam sg13g2_hv_pmos_mueo=0.9619
    alterparam sg13g2_hv_pmos_dphibo=0.8319
    alterparam sg13g2_hv_pmos_dphibl=1.1490
    alterparam sg13g2_hv_pmos_dphibw=1.4480
    alterparam sg13g2_hv_pmos_dphiblw=2.7230
    alterparam sg13g2_hv_pmos_bgidlo=1.4000
    alterparam sg13g2_hv_pmos_thesatl=0.6000
    alterparam sg13g2_hv_pmos_thesatw=3.7378
    alterparam sg13g2_hv_pmos_toxo=1.0400
    alterparam sg13g2_hv_pmos_toxovo=1.0400
    alterparam sg13g2_hv_pmos_cjorbot=1.0800
    alterparam sg13g2_hv_pmos_cjorsti=1.0800
    alterparam sg13g2_hv_pmos_cjorgat=1.0800
    reset
    option temp=-40
  end

  tran 0.1n 420n
  let vhalf = v(avdd)[0] / 2
  let dhalf = v(dvdd)[0] / 2
  let y_rise = -1
  let y_fall = -1
  let yn_rise = -1
  let yn_fall = -1
  meas tran y_rise trig v(a) val=$&dhalf rise=1 targ v(y) val=$&vhalf rise=1
  meas tran y_fall trig v(a) val=$&dhalf fall=1 targ v(y) val=$&vhalf fall=1
  meas tran yn_fall trig v(a) val=$&dhalf rise=1 targ v(y_n) val=$&vhalf fall=1
  meas tran yn_rise trig v(a) val=$&dhalf fall=1 targ v(y_n) val=$&vhalf rise=1
  meas tran iavdd_high avg i(vavdd) from=180n to=220n
  meas tran iavdd_low avg i(vavdd) from=380n to=420n
  meas tran idvdd_high avg i(vdvdd) from=180n to=220n
  meas tran idvdd_low avg i(vdvdd) from=380n to=420n
  meas tran y_high find v(y) at=215n
  meas tran yn_high find v(y_n) at=415n

  * delays in ns, supply currents in nA
  let y_rise_ns = y_rise * 1e9
  let y_fall_ns = y_fall * 1e9
  let yn_rise_ns = yn_rise * 1e9
  let yn_fall_ns = yn_fall * 1e9
  let iavdd_high_na = -iavdd_high * 1e9
  let iavdd_low_na = -iavdd_low * 1e9
  let idvdd_high_na = -idvdd_high * 1e9
  let idvdd_low_na = -idvdd_low * 1e9
  echo "{$corner}_delay_y_rise_ns = $&y_rise_ns"
  echo "{$corner}_delay_y_fall_ns = $&y_fall_ns"
  echo "{$corner}_delay_yn_rise_ns = $&yn_rise_ns"
  echo "{$corner}_delay_yn_fall_ns = $&yn_fall_ns"
  echo "{$corner}_iavdd_a_high_na = $&iavdd_high_na"
  echo "{$corner}_iavdd_a_low_na = $&iavdd_low_na"
  echo "{$corner}_idvdd_a_high_na = $&idvdd_high_na"
  echo "{$corner}_idvdd_a_low_na = $&idvdd_low_na"
  echo "{$corner}_y_high_v = $&y_high"
  echo "{$corner}_yn_high_v = $&yn_high"

  let run = run + 1
end
.endc

.end
