* model: the amplifier on DC operating points, as in the trim bench, with the
* cmp shifter on its output

* A DC servo on in_n holds out at ref, so the offset is v(inn) - v(cm); ref
* sits at mid-supply except in the comparator sweep.
vcm cm 0 {vdd/2}
vshift ref mid 0
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
eservo inn cm out ref 1
xdown avdd dvdd 0 cal cal_n out cmp level_down
ccmp cmp 0 5f

.option rshunt=1e12
