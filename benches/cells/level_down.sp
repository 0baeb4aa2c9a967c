* level_down threshold, delay and supply current

.lib cornerMOShv.lib mos_tt
.include $ROOT/build/xschem/level_down.spice

.param vdd=3.3 dvdd=1.2
.param cload=20f

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* enable from a level_up, 1 kOhm
ven en_s 0 dc {vdd}
ren en_s en 1k
venn en_n_s 0 dc 0
renn en_n_s en_n 1k

* amplifier output stand-in, 10 kOhm and 10 ns edges
va a_s 0 dc {vdd/2} pulse(0 {vdd} 20n 10n 10n 400n 800n)
ra a_s a 10k

x1 avdd dvdd vss en en_n a y level_down

* logic input plus wire
cy y 0 {cload}

.option method=gear reltol=1e-4

.control
set num_threads=1
option temp=27

* supply current at mid-supply, enabled
op
let iavdd_on_ua = -i(vavdd) * 1e6
let idvdd_on_ua = -i(vdvdd) * 1e6
echo "iavdd_en_high_mid_ua = $&iavdd_on_ua"
echo "idvdd_en_high_mid_ua = $&idvdd_on_ua"
let supply = v(avdd)
let half = v(dvdd) / 2
set vdd_now = "$&supply"
set dvdd_half = "$&half"

* threshold, y rising
dc va 0 $vdd_now 1m
let threshold = -1
meas dc threshold when v(y)=$dvdd_half rise=1
echo "threshold_v = $&threshold"
set threshold_v = "$&threshold"

* supply current at mid-supply, disabled
alter @ven[dc] = 0
alter @venn[dc] = $vdd_now
op
let iavdd_off_na = -i(vavdd) * 1e9
let idvdd_off_na = -i(vdvdd) * 1e9
let y_off = v(y)
echo "iavdd_en_low_mid_na = $&iavdd_off_na"
echo "idvdd_en_low_mid_na = $&idvdd_off_na"
echo "y_en_low_v = $&y_off"

* delay, full swing
alter @ven[dc] = $vdd_now
alter @venn[dc] = 0
tran 0.1n 840n
let vhalf = $vdd_now / 2
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(a) val=$&vhalf rise=1 targ v(y) val=$dvdd_half rise=1
meas tran delay_fall trig v(a) val=$&vhalf fall=1 targ v(y) val=$dvdd_half fall=1
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* delay, 50 mV either side of the threshold
let a_low = $threshold_v - 50m
let a_high = $threshold_v + 50m
alter @va[pulse] = [ $&a_low $&a_high 20n 1n 1n 400n 800n ]
tran 0.1n 840n
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(a) val=$threshold_v rise=1 targ v(y) val=$dvdd_half rise=1
meas tran delay_fall trig v(a) val=$threshold_v fall=1 targ v(y) val=$dvdd_half fall=1
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
echo "delay_rise_50mv_ns = $&delay_rise_ns"
echo "delay_fall_50mv_ns = $&delay_fall_ns"

* output with avdd absent and dvdd up: en, en_n and a are avdd lines, so 0 V
* va is a pulse source by now, so its pulse is zeroed, not its dc value.
alter @vavdd[dc] = 0
alter @ven[dc] = 0
alter @venn[dc] = 0
alter @va[pulse] = [ 0 0 20n 1n 1n 400n 800n ]
destroy all
op
let y_off = v(y)
let idvdd_off_na = -i(vdvdd) * 1e9
echo "y_avdd_off_v = $&y_off"
echo "idvdd_avdd_off_na = $&idvdd_off_na"
.endc

.end
