* dac_review: one step of the trim DAC against gm1 and the unit current
.include $ROOT/spice/opamp.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
iref avdd ibias 1u
rref avdd ibias 100meg

* code 63 or 64, run mode
vcode code_number 0 63
bc6 code_l6 0 v={dvdd}*(floor(v(code_number)/64+1e-3)-2*floor(v(code_number)/128+1e-3))
bc5 code_l5 0 v={dvdd}*(floor(v(code_number)/32+1e-3)-2*floor(v(code_number)/64+1e-3))
bc4 code_l4 0 v={dvdd}*(floor(v(code_number)/16+1e-3)-2*floor(v(code_number)/32+1e-3))
bc3 code_l3 0 v={dvdd}*(floor(v(code_number)/8+1e-3)-2*floor(v(code_number)/16+1e-3))
bc2 code_l2 0 v={dvdd}*(floor(v(code_number)/4+1e-3)-2*floor(v(code_number)/8+1e-3))
bc1 code_l1 0 v={dvdd}*(floor(v(code_number)/2+1e-3)-2*floor(v(code_number)/4+1e-3))
bc0 code_l0 0 v={dvdd}*(floor(v(code_number)+1e-3)-2*floor(v(code_number)/2+1e-3))

vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias 0 0 code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
rservo out outlp 1meg
cservo outlp 0 1
eservo inn cm outlp mid 1

.control
set num_threads=1
let step = 0
let gm1 = 0
let unit = 0
dc vcode 63 64 1
let step = abs(v(inn)[1] - v(inn)[0])
op
let gm1 = @n.xdut.xamp.xin.xmn1.nsg13_hv_nmos[gm] + @n.xdut.xamp.xin.xmp1.nsg13_hv_pmos[gm]
let unit = abs(@n.xdut.xamp.xdac.xpu0.nsg13_hv_pmos[ids])
let step_mv = step*1000
let gm1_us = gm1*1e6
let unit_na = unit*1e9
let ratio = step*gm1/unit
echo "dac_step_63_64_mv = $&step_mv"
echo "gm1_us = $&gm1_us"
echo "unit_na = $&unit_na"
echo "step_gm1_per_unit = $&ratio"
.endc
.end
