* dactrimopamp: the whole peripheral
.subckt dactrimopamp avdd dvdd vss inp inn out ibias clk en ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
xanalog avdd dvdd vss inp inn out ibias cal_l rst_l
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok_l dactrimopamp_analog
xlogic dvdd vss clk en cmp bias_ok_l cal_l rst_l ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_search_a

* wire loads, from the floor plan
* logic to the level shifters
cw_cal_l cal_l vss 32f
cw_rst_l rst_l vss 32f
cw_trim6 trim6 vss 32f
cw_trim5 trim5 vss 32f
cw_trim4 trim4 vss 32f
cw_trim3 trim3 vss 32f
cw_trim2 trim2 vss 32f
cw_trim1 trim1 vss 32f
cw_trim0 trim0 vss 32f

* level shifters to the logic
cw_cmp cmp vss 46f
cw_bias_ok_l bias_ok_l vss 106f
.ends dactrimopamp
