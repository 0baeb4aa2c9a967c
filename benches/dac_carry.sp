* dac_carry: the 63 to 64 carry of the trim DAC's cells in steps, on the array alone

* The reference units are held as a diode by an ideal sink of 32 typical units;
* the summing nodes sit at their typical level.
vavdd avdd 0 {vdd}
iref vu 0 385n
vdiode vr vu 0
vna nbot_a 0 0.33
vnb nbot_b 0 0.33
vhigh high 0 {vdd}
vcal cal 0 {vdd}
vcaln cal_n 0 0
vc6 c6 0 {vdd}
vc6n c6_n 0 0
xdac avdd 0 vu vr nbot_a nbot_b cal cal_n c6 low low low low low low
+ c6_n high high high high high high trim_dac
vlow low 0 0

.control
set num_threads=1
let failed = 0
let got = 0
let upper = 0
let lower = 0

* code 64, cal high: bit 6 to b, bits 5 to 0 and the half unit to a
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let upper = i(vnb)

* code 64, cal low: the half unit moves to b
alter vcal dc = 0
alter vcaln dc = $&got
destroy all
let got = 0
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
let lower = i(vna)

echo "failed_analyses = $&failed"
if failed = 0
  let unit = (upper + lower)/127
  let carry = (upper - lower)/unit - 1
  let unit_na = unit*1e9
  echo "unit_na = $&unit_na"
  echo "carry_error_steps = $&carry"
end
.endc
.end
