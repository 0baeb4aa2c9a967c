* trim_search_a: calibration search logic run by Icarus Verilog through d_cosim

.subckt trim_search_a dvdd vss clk en cmp bias_ok cal rst ready code6 code5 code4 code3 code2 code1 code0

* input bridges
* One threshold at half of dvdd, as a flip-flop has: a band between two
* levels reads x on an edge, and 0 -> x -> 1 is two rising edges.
ainputs [%vd(clk vss) %vd(en vss) %vd(cmp vss) %vd(bias_ok vss)]
+ [clk_d en_d cmp_d bias_ok_d] trim_search_in
.model trim_search_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=0.1n fall_delay=0.1n

* search logic
* d_cosim maps the nodes of a vector port most significant bit first, so the
* node order below follows din and dout of trim_search_cosim.
alogic [clk_d en_d cmp_d bias_ok_d]
+ [cal_d rst_d ready_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ trim_search_logic
.model trim_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search_cosim.vvp"]

* output drivers
aoutputs [cal_d rst_d ready_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(cal_o vss) %vd(rst_o vss) %vd(ready_o vss) %vd(code6_o vss) %vd(code5_o vss)
+ %vd(code4_o vss) %vd(code3_o vss) %vd(code2_o vss) %vd(code1_o vss) %vd(code0_o vss)]
+ trim_search_out
.model trim_search_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+ input_load=1f t_rise=0.3n t_fall=0.3n

* output cells
* The bridge is an ideal source, so each line leaves through a kit buffer on
* dvdd, with the source impedance and edges of the logic's own output cells.
xcal cal cal_o dvdd vss sg13g2_buf_1
xrst rst rst_o dvdd vss sg13g2_buf_1
xready ready ready_o dvdd vss sg13g2_buf_1
xcode6 code6 code6_o dvdd vss sg13g2_buf_1
xcode5 code5 code5_o dvdd vss sg13g2_buf_1
xcode4 code4 code4_o dvdd vss sg13g2_buf_1
xcode3 code3 code3_o dvdd vss sg13g2_buf_1
xcode2 code2 code2_o dvdd vss sg13g2_buf_1
xcode1 code1 code1_o dvdd vss sg13g2_buf_1
xcode0 code0 code0_o dvdd vss sg13g2_buf_1

.ends trim_search_a
