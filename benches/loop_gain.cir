* Unity-gain buffer with its loop opened for AC at the output, full load to
* mid-supply. vbreak injects the test signal between out and outb; eservo
* closes the loop at DC as inn = cm + outb - mid, so out rests at mid-supply
* whatever the input common mode, and the return ratio -v(out)/v(outb) is the
* open-loop gain with the load.

vcm cm 0 {vdd/2}
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cmp bias_ok_l dactrimopamp_analog
rload out mid 10k
cload out mid 100p
vbreak out outb dc 0 ac 1
eservo inn cm outb mid 1

* A 1 TOhm shunt from every node to ground helps Newton along the sweeps; it
* draws at most 3.6 pA from a node.
.option rshunt=1e12

* The AC operating points on extracted netlists need more Newton iterations
* than the default 100, even from the sweep's solution.
.option itl1=1000
