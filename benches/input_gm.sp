* input_gm: gmN + gmP of input_stage over the input common mode, with the folding nodes held
.include $ROOT/benches/input_bias.inc

* folding nodes at about the levels that summing_stage holds them
vntop_a ntop_a 0 {vdd-0.35}
vntop_b ntop_b 0 {vdd-0.35}
vnbot_a nbot_a 0 0.35
vnbot_b nbot_b 0 0.35

* common mode, with a differential input of +10 mV and then -10 mV
vcm cm 0 {vdd/2}
vdp in_p cm 5m
vdn in_n cm -5m
xdut avdd 0 in_p in_n vbn vbp vrn vrp ntop_a ntop_b nbot_a nbot_b input_stage

.control
set num_threads=1
op
let vsup = v(avdd)
let step = vsup/40
set top = "$&vsup"
set step = "$&step"
dc vcm 0 $top $step
alter vdp dc = -5m
alter vdn dc = 5m
dc vcm 0 $top $step

* Each side's output current rises with its own input: MN1 draws from ntop_b,
* MP1 feeds nbot_b.
let iup = dc1.vntop_a#branch - dc1.vntop_b#branch + dc1.vnbot_a#branch - dc1.vnbot_b#branch
let idown = dc2.vntop_a#branch - dc2.vntop_b#branch + dc2.vnbot_a#branch - dc2.vnbot_b#branch
let points = length(iup)
let points2 = length(idown)
if points = 41
  if points2 = 41
    let gm_us = (iup - idown)/20m*1e6
    let gm_mid_us = gm_us[20]
    let gm_max = vecmax(gm_us)
    let gm_min = vecmin(gm_us)
    let gm_rail_low_us = gm_us[0]
    let gm_rail_high_us = gm_us[40]
    echo "gm_mid_us = $&gm_mid_us"
    echo "gm_rail_low_us = $&gm_rail_low_us"
    echo "gm_rail_high_us = $&gm_rail_high_us"
    if gm_min > 0
      let gm_ratio = gm_max/gm_min
      echo "gm_ratio = $&gm_ratio"
    end
  end
end
.endc
.end
