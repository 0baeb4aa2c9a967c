* quiescent: avdd current in run after a calibration, level_down's share on its own
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/spice/trim_search.spice
.include $ROOT/spice/dactrimopamp_analog.spice
.include $ROOT/spice/dactrimopamp.spice

* supplies; the reference comes from its own supply, so i(vavdd) is the IP's alone
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
vrefsupply refsupply 0 {vdd}
iref refsupply ibias pwl(0 0 2u 0 2.01u 1u)
rref refsupply ibias 100meg

* clock and enable through 1 kOhm drivers with 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} 0.5u 1n 1n 0.499u 1u)
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 2u 0 2.001u {dvdd})
ren en_s en 1k

* unity-gain buffer at mid-supply with the full load
vin in_s 0 {vdd/2}
rin in_s inp 1k
xdut avdd dvdd 0 inp out out ibias clk en ready trim6 trim5 trim4 trim3 trim2 trim1 trim0 dactrimopamp
rload out mid 10k
cload out mid 100p

* KLU: with Sparse 1.3 the matrix filled in 2.5-fold at ss, -40 C and a
* calibration there took over 15 minutes (note: matrix fill-in at cold)
.option klu
.control
set num_threads=1
save i(vavdd) v(ready) v(dvdd)
save @n.xdut.xanalog.xdown_cmp.xm3.nsg13_hv_pmos[ids] @n.xdut.xanalog.xdown_cmp.xm5.nsg13_hv_pmos[ids]
tran 20n 170u
* sentinels: iq is negative (current out of vavdd) only when measured
let iq = 1
let idown_header = -1
let idown_hold = -1
let tready = -1
let vh = v(dvdd)[0]/2
meas tran tready when v(ready)=vh rise=1
meas tran iq avg i(vavdd) from=150u to=170u
meas tran idown_header avg @n.xdut.xanalog.xdown_cmp.xm3.nsg13_hv_pmos[ids] from=150u to=170u
meas tran idown_hold avg @n.xdut.xanalog.xdown_cmp.xm5.nsg13_hv_pmos[ids] from=150u to=170u
if tready > 0
  if tready < 150u
    if iq < 0
      let iq_ua = -iq*1e6
      echo "iq_ua = $&iq_ua"
    end
  end
end
if idown_header > -1
  if idown_hold > -1
    let idown = abs(idown_header) + abs(idown_hold)
    let idown_na = idown*1e9
    echo "level_down_na = $&idown_na"
  end
end
.endc
.end
