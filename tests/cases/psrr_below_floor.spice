* stand-in buffer for the psrr deck, avdd reaching out with a gain of 1e-11
.subckt dactrimopamp_analog avdd dvdd vss inp inn out ibias cal_l rst_l
+ code_l6 code_l5 code_l4 code_l3 code_l2 code_l1 code_l0 cmp bias_ok_l
bout out vss v = v(inp, vss) + 1e-11 * v(avdd, vss)
rcmp cmp vss 1meg
rok bias_ok_l vss 1meg
.ends
