* level_up delays and static current, driven by a standard-cell buffer

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/xschem/level_up.spice

.param vdd=3.3 dvdd=1.2
.param cwire=50f

* supplies
* The buffer has a dvdd source of its own, so that the shifter's static
* current is read alone.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vlogic logic 0 {dvdd}
vvss vss 0 0
vmid mid 0 {vdd/2}

* logic driver: 1 ns edges into sg13g2_buf_1
va a_s 0 pulse(0 {dvdd} 20n 1n 1n 200n 400n)
ra a_s a_in 1k
xdrive a a_in logic vss sg13g2_buf_1

x1 avdd dvdd vss a y y_n level_up

* load of cal on y
* Miller switches, input switches, DAC half-step cell and the enable of the
* comparator's level_down, with the switch channels at mid-supply.
xly1 mid y mid avdd sg13_hv_pmos w=8u l=0.4u ng=1 m=2
xly2 mid y mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=2
xly3 mid y mid vss sg13_hv_nmos w=2u l=0.45u ng=1 m=2
xly4 mid y mid avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xly5 vss y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xly6 avdd y avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
cy y 0 {cwire}

* load of cal_n on y_n
xlyn1 mid y_n mid vss sg13_hv_nmos w=4u l=0.45u ng=1 m=2
xlyn2 mid y_n mid vss sg13_hv_nmos w=2u l=0.45u ng=1 m=2
xlyn3 mid y_n mid avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=2
xlyn4 mid y_n mid avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xlyn5 avdd y_n avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1
cyn y_n 0 {cwire}

.option method=gear reltol=1e-4

.control
set num_threads=1
set corner = tt
option temp=27
let failed = 0
let run = 0
while run < 2

  * weak crossing: 3.6 V, 1.08 V, mos_ss, -40 C
  * A .lib section cannot be swapped within one run, so the mos_ss values
  * of cornerMOSlv.lib and cornerMOShv.lib are set with alterparam and the
  * circuit is reset.
  if run = 1
    set corner = weak
    alterparam vdd=3.6
    alterparam dvdd=1.08
    alterparam sg13g2_lv_nmos_ctl=0.4939
    alterparam sg13g2_lv_nmos_rsw1=0.6560
    alterparam sg13g2_lv_nmos_muew=0.9700
    alterparam sg13g2_lv_nmos_dphibo=1.2070
    alterparam sg13g2_lv_nmos_dphibl=1.3360
    alterparam sg13g2_lv_nmos_dphibw=1.3290
    alterparam sg13g2_lv_nmos_dphiblw=1.0110
    alterparam sg13g2_lv_nmos_themuo=0.8866
    alterparam sg13g2_lv_nmos_thesatl=1.0960
    alterparam sg13g2_lv_nmos_thesatw=1.5930
    alterparam sg13g2_lv_nmos_thesatlw=0.9875
    alterparam sg13g2_lv_nmos_toxo=1.0400
    alterparam sg13g2_lv_nmos_toxovo=1.0400
    alterparam sg13g2_lv_nmos_cjorbot=1.0800
    alterparam sg13g2_lv_nmos_cjorsti=1.0800
    alterparam sg13g2_lv_nmos_cjorgat=1.0800
    alterparam sg13g2_lv_pmos_ctl=1.3520
    alterparam sg13g2_lv_pmos_rsw1=0.9365
    alterparam sg13g2_lv_pmos_muew=1.1030
    alterparam sg13g2_lv_pmos_dphibo=0.5883
    alterparam sg13g2_lv_pmos_dphibl=1.3540
    alterparam sg13g2_lv_pmos_dphibw=-4.9920
    alterparam sg13g2_lv_pmos_themuo=0.8720
    alterparam sg13g2_lv_pmos_thesatl=1.2190
    alterparam sg13g2_lv_pmos_thesatw=0.9875
    alterparam sg13g2_lv_pmos_toxo=1.0400
    alterparam sg13g2_lv_pmos_toxovo=1.0400
    alterparam sg13g2_lv_pmos_cjorbot=1.0800
    alterparam sg13g2_lv_pmos_cjorsti=1.0800
    alterparam sg13g2_lv_pmos_cjorgat=1.0800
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

  tran 0.05n 420n

  * delays from a at dvdd/2 to the outputs at avdd/2
  * A measure that fails keeps its sentinel of -1, and its figure is left out.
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
  foreach edge y_rise y_fall yn_rise yn_fall
    if $edge < 0
      echo "{$corner}: $edge did not happen"
      let failed = failed + 1
    else
      let delay = $edge * 1e9
      echo "{$corner}_delay_{$edge}_ns = $&delay"
    end
  end

  * levels at the end of each half period
  meas tran y_high find v(y) at=215n
  meas tran yn_low find v(y_n) at=215n
  meas tran y_low find v(y) at=415n
  meas tran yn_high find v(y_n) at=415n
  let swing = v(avdd)[0]
  if y_high < 0.9 * swing or yn_high < 0.9 * swing or y_low > 0.1 * swing or yn_low > 0.1 * swing
    echo "{$corner}: outputs not at the rails"
    let failed = failed + 1
  end

  * static current from avdd and from the shifter's dvdd, in nA
  meas tran iavdd_high avg i(vavdd) from=150n to=215n
  meas tran iavdd_low avg i(vavdd) from=350n to=415n
  meas tran idvdd_high avg i(vdvdd) from=150n to=215n
  meas tran idvdd_low avg i(vdvdd) from=350n to=415n
  let iavdd_high_na = -iavdd_high * 1e9
  let iavdd_low_na = -iavdd_low * 1e9
  let idvdd_high_na = -idvdd_high * 1e9
  let idvdd_low_na = -idvdd_low * 1e9
  echo "{$corner}_iavdd_a_high_na = $&iavdd_high_na"
  echo "{$corner}_iavdd_a_low_na = $&iavdd_low_na"
  echo "{$corner}_idvdd_a_high_na = $&idvdd_high_na"
  echo "{$corner}_idvdd_a_low_na = $&idvdd_low_na"

  let run = run + 1
end

if failed > 0
  echo "level_up: $&failed failed checks"
  quit 1
end
.endc

.end
