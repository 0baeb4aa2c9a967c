* trim: the search on DC operating points, the DAC's steps, untrimmed and rail offsets
.include $ROOT/spice/opamp.spice

* supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
iref avdd ibias 1u
rref avdd ibias 100meg

* logic outputs at dvdd levels, from a code number and a cal flag
vcode code_number 0 64
vcalflag calflag 0 0
bcal cal_l 0 v={dvdd}*v(calflag)
bc6 code_l6 0 v={dvdd}*(floor(v(code_number)/64+1e-3)-2*floor(v(code_number)/128+1e-3))
bc5 code_l5 0 v={dvdd}*(floor(v(code_number)/32+1e-3)-2*floor(v(code_number)/64+1e-3))
bc4 code_l4 0 v={dvdd}*(floor(v(code_number)/16+1e-3)-2*floor(v(code_number)/32+1e-3))
bc3 code_l3 0 v={dvdd}*(floor(v(code_number)/8+1e-3)-2*floor(v(code_number)/16+1e-3))
bc2 code_l2 0 v={dvdd}*(floor(v(code_number)/4+1e-3)-2*floor(v(code_number)/8+1e-3))
bc1 code_l1 0 v={dvdd}*(floor(v(code_number)/2+1e-3)-2*floor(v(code_number)/4+1e-3))
bc0 code_l0 0 v={dvdd}*(floor(v(code_number)+1e-3)-2*floor(v(code_number)/2+1e-3))

* amplifier with its full load; a DC servo holds out at mid-supply
* The servo drives in_n, so the offset reads v(inn) - v(cm).
vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l 0 code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
rservo out outlp 1meg
cservo outlp 0 1
eservo inn cm outlp mid 1

.control
set num_threads=1

* Vectors made before the first analysis live in the const plot and
* keep their values across the analyses below.
let code = 0
let trial = 64
let try = 0
let seen = 0
let residual = 0
let supply = 0
let low_rail = 0
let high_rail = 0
let rail = 0
let step = 0
let delta = 0
let span_low = 0
let span_high = 0
let span = 0
let untrimmed = 0
let residual_steps = 0
let half = 0
let offset = vector(128)
let increment = 0
let decrement = 0

* search: the trial bit stays while the offset seen in cal is still positive
alter vcalflag dc = 1
while trial >= 1
  let try = code + trial
  alter vcode dc = $&try
  op
  let seen = v(inn) - v(cm)
  if seen > 0
    let code = try
  end
  let trial = trial/2
end
echo "code = $&code"

* residual in run
alter vcalflag dc = 0
alter vcode dc = $&code
op
let residual = abs(v(inn) - v(cm))*1000
let supply = v(avdd)

* offsets at the two rails, same code
* Each rail is reached by a sweep from mid-supply, because an operating point
* taken cold at a rail does not converge.
let half = supply/2
let increment = half/30
let decrement = -half/30
dc vcm $&half 0 $&decrement
let low_rail = abs(v(inn)[30] - v(cm)[30])*1000
dc vcm $&half $&supply $&increment
let high_rail = abs(v(inn)[30] - v(cm)[30])*1000
let rail = low_rail
if high_rail > low_rail
  let rail = high_rail
end

* DAC steps, run mode, mid-supply
* A binary DAC's step from c to c+1 depends only on the lowest zero bit of c, as
* long as the summing nodes hold still, which the servo sees to. So each of the
* seven carries is measured where it first occurs (2^k - 1 to 2^k).
alter vcm dc = $&half
foreach number 0 1 2 3 4 7 8 15 16 31 32 63 64 127
  alter vcode dc = $number
  op
  let offset[$number] = (v(inn) - v(cm))*1000
end
foreach low 0 1 3 7 15 31 63
  let delta = abs(offset[$low + 1] - offset[$low])
  if delta > step
    let step = delta
  end
end
let span_low = abs(offset[0] - offset[64])
let span_high = abs(offset[127] - offset[64])
let span = span_low
if span_high < span_low
  let span = span_high
end
let untrimmed = abs(offset[64])
let residual_steps = residual/step

echo "residual_offset_mv = $&residual"
echo "residual_in_steps = $&residual_steps"
echo "rail_offset_mv = $&rail"
echo "dac_step_mv = $&step"
echo "dac_span_mv = $&span"
echo "untrimmed_offset_mv = $&untrimmed"
.endc
.end
