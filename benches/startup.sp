* startup: supplies from 0 V, start-up of the DAC reference, and a late avdd
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/trim_search.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/spice/dactrimopamp.spice

* timing of the microcontroller
* Start-up: dvdd ramps from 0 V over tramp and avdd over the next tramp, the
* clock starts once dvdd is good, and en and ibias rise 10 us after avdd is
* good. Late avdd: once the second decision has begun, en falls and avdd goes
* away with ibias while dvdd stays; en rises again and avdd returns tlate
* after it, ibias once avdd is good. That search runs to ready, and the final
* unit current is taken there.
.param tramp=20u
.param tavdd={tramp}
.param tclk=25u
.param ten=50u
.param tbias_rise=1u
.param ten_off=95u
.param tdown=100u
.param ten_late=130u
.param tlate=200u
.param tavdd_late={ten_late+tlate}
.param tbias_late={tavdd_late+tramp}

* supplies
vavdd avdd 0 pwl(0 0 {tavdd} 0 {tavdd+tramp} {vdd} {tdown} {vdd} {tdown+tramp} 0 {tavdd_late} 0 {tavdd_late+tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
* 1 uA reference from the microcontroller's bias block, 100 MOhm output resistance
iref avdd ibias pwl(0 0 {ten} 0 {ten+tbias_rise} 1u {ten_off} 1u {ten_off+tbias_rise} 0
+ {tbias_late} 0 {tbias_late+tbias_rise} 1u)
rref avdd ibias 100meg
* mid-supply of the load and the input follow avdd
emid mid 0 avdd 0 0.5

* clock and enable through 1 kOhm drivers with 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} {tclk} 1n 1n 0.499u 1u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 {ten} 0 {ten+1n} {dvdd} {ten_off} {dvdd} {ten_off+1n} 0 {ten_late} 0 {ten_late+1n} {dvdd})
ren en_s en 1k

* unity-gain buffer at mid-supply, 10 kOhm and 100 pF to mid-supply
rin mid inp 1k
xdut avdd dvdd 0 inp out out ibias clk en ready trim6 trim5 trim4 trim3 trim2 trim1 trim0 dactrimopamp
rload out mid 10k
cload out mid 100p

.option method=gear reltol=1e-4
* KLU, as in the calibration bench (note: matrix fill-in at cold)
.option klu
.control
set num_threads=1
save v(avdd) v(dvdd) v(en) v(ready) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save @n.xdut.xanalog.xamp.xamp.xdac.xpu0_0.nsg13_hv_pmos[ids]
tran 100n 500u

* Times come from the waveforms. Every figure starts at a sentinel, since a
* failed measure keeps its old value.
let last = length(v(dvdd)) - 1
let vh = v(dvdd)[last]/2
let avdd_low = v(avdd)[last]/10
let t_en = -1
let t_second = -1
let t_off = -1
let t_late = -1
let t_avdd = -1
let t_ready = -1
meas tran t_en when v(en)=vh rise=1
meas tran t_second when v(trim5)=vh rise=1
meas tran t_off when v(en)=vh fall=1
meas tran t_late when v(en)=vh rise=2
meas tran t_avdd when v(avdd)=avdd_low rise=2
meas tran t_ready when v(ready)=vh rise=1

* unit current
* The channel current of the top device of the trim DAC's LSB stack, a unit
* on vu like every other. Its final level is taken in run after the late
* search. Each code change kicks vu for a few ns, so the start-up is judged
* from en to the second decision (trim5 rising), where the current must
* already be within 1 %.
let unit = abs(@n.xdut.xanalog.xamp.xamp.xdac.xpu0_0.nsg13_hv_pmos[ids])
let i_final = -1
let error_second = 1
let t_ref = -1
if t_avdd > 0
  if t_ready > t_avdd
    let t_from = t_ready + 5u
    let t_to = t_ready + 15u
    meas tran i_final avg unit from=$&t_from to=$&t_to
  end
end
if i_final > 0
  let unit_off = abs(unit - i_final)/i_final
  if t_second > t_en
    if t_second < t_off
      meas tran error_second find unit_off at=$&t_second
      meas tran t_ref when unit_off=0.01 cross=last from=$&t_en to=$&t_second
    end
  end
end

* late avdd: ready between en and avdd, and the code after the search
let ready_peak = -1
if t_late > t_off
  if t_avdd > t_late
    meas tran ready_peak max v(ready) from=$&t_late to=$&t_avdd
  end
end
let code_late = -1
let unread = 0
let code = 0
let weight = 64
foreach pin trim6 trim5 trim4 trim3 trim2 trim1 trim0
  let level_$pin = -1
  meas tran level_$pin find v($pin) at=499u
  if level_$pin < 0
    let unread = unread + 1
  end
  if level_$pin > vh
    let code = code + weight
  end
  let weight = weight/2
end
if unread = 0
  let code_late = code
end

if i_final > 0
  let unit_na = i_final*1e9
  echo "unit_current_na = $&unit_na"
  if t_en > 0
    if error_second < 0.01
      let error_pct = error_second*100
      echo "unit_error_at_second_decision_pct = $&error_pct"
      if t_ref > t_en
        let reference = (t_ref - t_en)*1e6
        echo "reference_ready_us = $&reference"
      end
    end
  end
end
* 1 if ready was high between en and avdd in the late case, else 0
if ready_peak >= 0
  let early = 0
  if ready_peak > vh
    let early = 1
  end
  echo "ready_before_avdd = $&early"
end
if t_late > 0
  if t_avdd > t_late
    if t_ready > t_avdd
      let after = (t_ready - t_avdd)*1e6
      echo "ready_after_avdd_us = $&after"
    end
  end
end
if code_late >= 0
  echo "late_code = $&code_late"
end
.endc
.end
