* calibration: enable, search, restore; residual offset and settling of the buffer
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/trim_search.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/spice/dactrimopamp.spice

.param ten=2u
.param tedge=10n
* delay of the reference after en (0 here; 20u for the late-reference case)
.param ibias_delay=0

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
* 1 uA reference from the microcontroller's bias block, 100 MOhm output resistance
iref avdd ibias pwl(0 0 {ten+ibias_delay} 0 {ten+ibias_delay+tedge} 1u)
rref avdd ibias 100meg

* clock and enable through 1 kOhm drivers with 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} 0.5u 1n 1n 0.499u 1u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {dvdd})
ren en_s en 1k

* unity-gain buffer at mid-supply, 10 kOhm and 100 pF to mid-supply
vin in_s 0 {vdd/2}
rin in_s inp 1k
xdut avdd dvdd 0 inp out out ibias clk en ready trim6 trim5 trim4 trim3 trim2 trim1 trim0 dactrimopamp
rload out mid 10k
cload out mid 100p

.option method=gear reltol=1e-4
* KLU: with Sparse 1.3 the matrix filled in 2.5-fold at ss, -40 C and a
* calibration there took over 15 minutes (note: matrix fill-in at cold)
.option klu
.control
set num_threads=1
save v(dvdd) v(out) v(inp) v(ready) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(en)
+ v(xdut.xanalog.xamp.xamp.vu)
tran 20n 240u

* waveforms for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(en) v(ready) v(out) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* final code, read from the trim pins
* A pin whose measure fails keeps its sentinel of -1 and leaves the code unprinted.
let vh = v(dvdd)[0]/2
let code = 0
let weight = 64
let unread = 0
foreach pin trim6 trim5 trim4 trim3 trim2 trim1 trim0
  let level_$pin = -1
  meas tran level_$pin find v($pin) at=239u
  if level_$pin < 0
    let unread = unread + 1
  end
  if level_$pin > vh
    let code = code + weight
  end
  let weight = weight/2
end

* residual offset and settling from en
let error = v(out) - v(inp)
let vos = 1
meas tran vos avg error from=230u to=240u
let vfinal = -1
meas tran vfinal avg v(out) from=230u to=240u
let deviation = abs(v(out) - vfinal)
let tsettle = -1
meas tran tsettle when deviation=1m cross=last
* without a final value the settling time means nothing
if vfinal < 0
  let tsettle = -1
end
let tready = -1
meas tran tready when v(ready)=vh rise=1

* start-up of the DAC reference: when its gate line vu last comes within 1 mV
* of its final level (about 1 % of the unit current), from en
let vu_final = -1
meas tran vu_final avg v(xdut.xanalog.xamp.xamp.vu) from=230u to=240u
let vu_off = abs(v(xdut.xanalog.xamp.xamp.vu) - vu_final)
let tref = -1
meas tran tref when vu_off=1m cross=last
* without a final level the start-up time means nothing
if vu_final < 0
  let tref = -1
end

if unread = 0
  echo "code = $&code"
end
if tready > 0
  let ready = (tready - 2u)*1e6
  echo "ready_us = $&ready"
end
if tref > 0
  let reference = (tref - 2u)*1e6
  echo "reference_ready_us = $&reference"
end
if vos < 1
  let residual = abs(vos)*1000
  echo "residual_offset_mv = $&residual"
end
if tsettle > 0
  let settle = (tsettle - 2u)*1e6
  echo "settle_us = $&settle"
end
.endc
.end
