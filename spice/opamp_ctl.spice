* opamp_ctl: the opamp behind its level shifters, with dvdd-level controls
.subckt opamp_ctl avdd dvdd vss in_p in_n out ibias cal_l rst_l
+ code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 cal cal_n bias_ok
xamp avdd vss in_p in_n out ibias cal cal_n rst rst_n
+ c6 c5 c4 c3 c2 c1 c0 c6_n c5_n c4_n c3_n c2_n c1_n c0_n bias_ok opamp
xup_cal avdd dvdd vss cal_l cal cal_n level_up
xup_rst avdd dvdd vss rst_l rst rst_n level_up
xup_c6 avdd dvdd vss code_l6 c6 c6_n level_up
xup_c5 avdd dvdd vss code_l5 c5 c5_n level_up
xup_c4 avdd dvdd vss code_l4 c4 c4_n level_up
xup_c3 avdd dvdd vss code_l3 c3 c3_n level_up
xup_c2 avdd dvdd vss code_l2 c2 c2_n level_up
xup_c1 avdd dvdd vss code_l1 c1 c1_n level_up
xup_c0 avdd dvdd vss code_l0 c0 c0_n level_up

* wire loads, from the floor plan
* Control lines run at minimum pitch, 0.46 fF/um with their neighbours
* (Floor plan, Wire loads).
* cal and rst lines
cw_cal cal vss 258f
cw_cal_n cal_n vss 258f
cw_rst rst vss 225f
cw_rst_n rst_n vss 225f

* code lines to the DAC
cw_c6 c6 vss 37f
cw_c5 c5 vss 37f
cw_c4 c4 vss 37f
cw_c3 c3 vss 37f
cw_c2 c2 vss 37f
cw_c1 c1 vss 37f
cw_c0 c0 vss 37f
cw_c6_n c6_n vss 37f
cw_c5_n c5_n vss 37f
cw_c4_n c4_n vss 37f
cw_c3_n c3_n vss 37f
cw_c2_n c2_n vss 37f
cw_c1_n c1_n vss 37f
cw_c0_n c0_n vss 37f
.ends opamp_ctl
