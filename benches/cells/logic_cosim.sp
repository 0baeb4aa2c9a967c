* trim_search_a with a behavioural comparator

.param dvdd=1.2
.param lsb=0.2m

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include trim_search.spice

* supplies
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* clock, enable and bias_ok through 1 kOhm
vclk clk_s 0 pulse(0 {dvdd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 2u 0 2.001u {dvdd} 145u {dvdd} 145.001u 0
+ 152u 0 152.001u {dvdd} 295u {dvdd} 295.001u 0
+ 302u 0 302.001u {dvdd} 445u {dvdd} 445.001u 0
+ 452u 0 452.001u {dvdd} 595u {dvdd} 595.001u 0
+ 602u 0 602.001u {dvdd} 650u {dvdd} 650.001u 0)
ren en_s en 1k
vbias bias_s 0 pwl(0 0 10u 0 10.001u {dvdd})
rbias bias_s bias_ok 1k

* amplifier offset, changed while en is low
voffset offset 0 pwl(0 1.03m 148u 1.03m 148.001u -2.47m
+ 298u -2.47m 298.001u 0.49m 448u 0.49m 448.001u 0.51m)

* comparator stand-in
* cmp is high while the residual offset is above -lsb/2, so the search
* ends on 64 + round(offset/lsb) (a tie rounds down).
bcode codeval 0 v=u(v(code6)-{dvdd/2})*64 + u(v(code5)-{dvdd/2})*32
+ + u(v(code4)-{dvdd/2})*16 + u(v(code3)-{dvdd/2})*8 + u(v(code2)-{dvdd/2})*4
+ + u(v(code1)-{dvdd/2})*2 + u(v(code0)-{dvdd/2})
bcmp cmp_s 0 v={dvdd}*u(v(offset) - {lsb}*(v(codeval) - 64.5))
rcmp cmp_s cmp 1k

* loads
ccal cal 0 20f
crst rst 0 20f
cready ready 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

xsearch dvdd vss clk en cmp bias_ok cal rst ready
+ code6 code5 code4 code3 code2 code1 code0 trim_search_a

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 2n 660u 0 20n

let failures = 0
let half = v(dvdd)[0] / 2
let offsets = vector(4)
let offsets[0] = 1.03
let offsets[1] = -2.47
let offsets[2] = 0.49
let offsets[3] = 0.51
let expected = vector(4)
let expected[0] = 69
let expected[1] = 52
let expected[2] = 66
let expected[3] = 67
let en_fall = vector(4)
let en_fall[0] = 145u
let en_fall[1] = 295u
let en_fall[2] = 445u
let en_fall[3] = 595u

* one search per en pulse
let run = 0
while run < 4
  let t_check = en_fall[run] - 1u
  let offset_mv = offsets[run]
  let code_expected = expected[run]
  let ready_edge = run + 1
  let t_ready = -1
  let code_final = -1
  meas tran t_ready when v(ready)=$&half rise=$&ready_edge
  meas tran code_final find v(codeval) at=$&t_check
  echo "run $&run: offset $&offset_mv mV, code $&code_final (expected $&code_expected), ready rose at $&t_ready s"
  if t_ready < 0 or code_final < 0
    echo "run $&run: measurement failed"
    let failures = failures + 1
  end
  if abs(code_final - code_expected) > 0.01
    echo "run $&run: wrong code"
    let failures = failures + 1
  end
  let run = run + 1
end

* first search, bias_ok rose at 10 us
let t_ready_first = -1
meas tran t_ready_first when v(ready)=$&half rise=1
let ready_delay = t_ready_first - 10u
echo "first search: ready $&ready_delay s after bias_ok"
if t_ready_first < 0 or ready_delay < 129u or ready_delay > 131u
  echo "ready time out of range"
  let failures = failures + 1
end

* en falls in the middle of a search at 650 us
let cal_mid = -1
let code_mid = -1
meas tran cal_mid find v(cal) at=649.9u
meas tran code_mid find v(codeval) at=649.9u
echo "before en falls: cal $&cal_mid V, code $&code_mid"
let cal_low = -1
let rst_low = -1
let ready_low = -1
let code_reset = -1
meas tran cal_low find v(cal) at=650.02u
meas tran rst_low find v(rst) at=650.02u
meas tran ready_low find v(ready) at=650.02u
meas tran code_reset find v(codeval) at=650.02u
let reset_delay = -1
meas tran reset_delay trig v(en) val=$&half fall=5 targ v(cal) val=$&half fall=5
echo "20 ns after en falls: cal $&cal_low V, rst $&rst_low V, ready $&ready_low V, code $&code_reset"
echo "en to cal falling: $&reset_delay s"
if cal_mid < 1 or code_mid = 64
  echo "search was not under way when en fell"
  let failures = failures + 1
end
if cal_low < 0 or cal_low > 0.05 or rst_low < 0 or rst_low > 0.05
  echo "cal or rst not in reset"
  let failures = failures + 1
end
if ready_low < 0 or ready_low > 0.05 or code_reset <> 64
  echo "ready or code not in reset"
  let failures = failures + 1
end
if reset_delay < 0 or reset_delay > 5n
  echo "reset not immediate"
  let failures = failures + 1
end

echo "failures: $&failures"
if failures > 0
  echo "logic_cosim: FAIL"
  quit 1
else
  echo "logic_cosim: PASS"
end
.endc

.end
