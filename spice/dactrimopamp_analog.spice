* dactrimopamp_analog: every block but the search logic

* cal_l, rst_l and code_l6 to code_l0 come from the logic at dvdd level; cmp and
* bias_ok_l go back to it at dvdd level.
.subckt dactrimopamp_analog avdd dvdd vss inp inn out ibias cal_l rst_l
+ code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 cmp bias_ok_l
xsw avdd vss inp inn mid in_p in_n cal cal_n input_switches
xmid avdd vss mid mid_divider
xamp avdd dvdd vss in_p in_n out ibias cal_l rst_l
+ code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 cal cal_n bias_ok opamp_ctl

* level shifters down
* The comparator copy is powered only while cal is high, because out rests at
* its threshold in run.
xdown_cmp avdd dvdd vss cal cal_n out cmp level_down
xdown_ok avdd dvdd vss avdd vss bias_ok bias_ok_l level_down

* wire loads, from the floor plan
* input switches
cw_in_p in_p vss 9f
cw_in_n in_n vss 9f
cw_mid mid vss 6f
cw_cal cal vss 138f
cw_cal_n cal_n vss 138f

* to the level shifters down
cw_out out vss 57f
cw_bias_ok bias_ok vss 3f
.ends dactrimopamp_analog

