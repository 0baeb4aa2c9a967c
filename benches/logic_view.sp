* logic_view: the logic's ngspice view alone, one count per clock period
.include $ROOT/spice/trim_search.spice

* clk and en leave kit buffers on dvdd, as from the microcontroller's own
* cells. The 5 ns largest step of the tran line puts time points inside
* the edges.
.param ten=2u

* supplies
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* clock and enable, 2 ns edges into kit buffers
vclk clk_a 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
xclk clk clk_a dvdd vss sg13g2_buf_1
ven en_a 0 pwl(0 0 {ten} 0 {ten+2n} {dvdd})
xen en en_a dvdd vss sg13g2_buf_1

* comparator low, bias up from the start, also from kit buffers
vcmp cmp_a 0 0
xcmp cmp cmp_a dvdd vss sg13g2_buf_1
vbias bias_a 0 {dvdd}
xbias bias_ok bias_a dvdd vss sg13g2_buf_1

* loads
cready ready 0 20f

xsearch dvdd vss clk en cmp bias_ok cal rst ready
+ code6 code5 code4 code3 code2 code1 code0 trim_search_a

.control
set num_threads=1
save v(dvdd) v(clk) v(en) v(ready)
tran 1n 140u 0 5n

* A failed measure keeps its old value, so each starts at a sentinel.
let vh = v(dvdd)[0]/2
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=vh rise=1
meas tran t_ready when v(ready)=vh rise=1
if t_en < 0 or t_ready < 0
  echo "logic_view: en or ready did not rise"
  quit 1
end
let en_to_ready_us = (t_ready - t_en)*1e6
print en_to_ready_us
.endc

.end
