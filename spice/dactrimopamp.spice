* dactrimopamp: the whole peripheral
.subckt dactrimopamp avdd dvdd vss inp inn out ibias clk en ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
xanalog avdd dvdd vss inp inn out ibias cal_l rst_l
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok_l dactrimopamp_analog
xlogic dvdd vss clk en cmp bias_ok_l cal_l rst_l ready
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_search_a
.ends dactrimopamp
