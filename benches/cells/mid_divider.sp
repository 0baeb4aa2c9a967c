* mid_divider current, mid voltage and settling

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/mid_divider.spice

.param vdd=3.3 dvdd=1.2

* supplies, resistor bodies to the substrate
.global sub!
vavdd avdd 0 {vdd}
vvss vss 0 0
vsub sub! 0 0

* 100 fC kick into mid, about one switch's charge
ikick 0 mid pulse(0 10u 1u 1n 1n 9n 100u)

x1 avdd vss mid mid_divider

.option method=gear reltol=1e-4

.control
set num_threads=1
option temp=27

op
let current_ua = -i(vavdd) * 1e6
let mid_v = v(mid)
echo "current_ua = $&current_ua"
echo "mid_v = $&mid_v"
set mid_rest = "$&mid_v"

* time constant from the decay after the kick
tran 1n 6u
let kick = -1
let t_peak = -1
let t_decay = -1
meas tran kick max v(mid) from=1u to=1.1u
let kick_mv = (kick - $mid_rest) * 1e3
let level = $mid_rest + (kick - $mid_rest) / exp(1)
meas tran t_decay when v(mid)=$&level fall=1
let tau_us = (t_decay - 1.011u) * 1e6
echo "kick_mv = $&kick_mv"
echo "tau_us = $&tau_us"
.endc

.end
