* model: input noise of one decision, with the inputs on mid_divider through
* S3 and S4 as in calibration

* The servo sits in series with in_p's path to the divider and holds out at
* mid-supply; vnoise is the input that the noise is referred to. The inputs
* are named cm and inn as in the DC benches, so that their guesses apply.
xdiv avdd 0 mid_ip mid_divider
xsw_p avdd 0 pin_p pin_n mid_p cm unused_p cal cal_n input_switches
xsw_n avdd 0 pin_p pin_n mid_ip unused_n inn cal cal_n input_switches
rpin_p pin_p mid 1k
rpin_n pin_n mid 1k
vnoise mid_x mid_ip dc 0 ac 1
eservo mid_p mid_x out mid -1
xdut avdd dvdd 0 cm inn out ibias cal_l rst_l code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0
+ cal cal_n bias_ok opamp_ctl
rload out mid 10k
cload out mid 100p
