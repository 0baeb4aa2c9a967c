* nodesets: one operating point of the amplifier in run, written out for scripts/write_nodesets.py
.include $ROOT/spice/opamp.spice
.include $ROOT/spice/opamp_ctl.spice
.include $ROOT/benches/run_mode.inc

vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
eservo inn cm out mid 1

.control
set num_threads=1
let failed = 0
let got = 0
destroy all
op
let got = v(avdd)
if got = 0
  let failed = failed + 1
end
echo "failed_analyses = $&failed"
* every node's voltage as .ic lines, into the run folder
wrnodev nodes.txt
.endc
.end
