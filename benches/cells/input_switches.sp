* input_switches on-resistance over the input range

.lib cornerMOShv.lib mos_tt
.include $ROOT/build/xschem/input_switches.spice

.param vdd=3.3 dvdd=1.2

* supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* S1 and S2 closed (cal low), 1 mV across each switch
vx x 0 dc {vdd/2}
vmid1 mid1 0 dc {vdd/2}
vcal1 cal1 0 dc 0
vcaln1 caln1 0 dc {vdd}
vs1 in_p1 x dc 1m
vs2 in_n1 x dc 1m
x1 avdd vss x x mid1 in_p1 in_n1 cal1 caln1 input_switches

* S3 and S4 closed (cal high)
vpins2 pins2 0 dc {vdd/2}
vcal2 cal2 0 dc {vdd}
vcaln2 caln2 0 dc 0
vs3 in_p2 x dc 1m
vs4 in_n2 x dc 1m
x2 avdd vss pins2 pins2 x in_p2 in_n2 cal2 caln2 input_switches

.control
set num_threads=1
set corner = tt
option temp=27
let run = 0
while run < 2

  * slow: 3.0 V, mos_ss, -40 C
  * A .lib section cannot be swapped within one run, so the mos_ss values
  * of cornerMOShv.lib are set with alterparam and the circuit is reset.
  if run = 1
    set corner = slow
    alterparam vdd=3.0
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

  op
  let supply = v(avdd)
  set vdd_now = "$&supply"
  dc vx 0 $vdd_now 5m

  * worst on-resistance, kOhm
  foreach switch 1 2 3 4
    let ron = 1m / abs(i(vs{$switch})) / 1k
    let worst = vecmax(ron)
    echo "{$corner}_ron_s{$switch}_max_kohm = $&worst"
  end

  let run = run + 1
end
.endc

.end
