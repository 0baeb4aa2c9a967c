* trim_search_a: calibration search logic run by Icarus Verilog through d_cosim

.subckt trim_search_a dvdd vss clk en cmp bias_ok cal rst ready code6 code5 code4 code3 code2 code1 code0

* input bridges
ainputs [%vd(clk vss) %vd(en vss) %vd(cmp vss) %vd(bias_ok vss)]
+ [clk_d en_d cmp_d bias_ok_d] trim_search_in
.model trim_search_in adc_bridge in_low={0.35*dvdd} in_high={0.65*dvdd}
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

* The bridge is an ideal source, so 1 kOhm stands in for the driver resistance.
rcal cal_o cal 1k
rrst rst_o rst 1k
rready ready_o ready 1k
rcode6 code6_o code6 1k
rcode5 code5_o code5 1k
rcode4 code4_o code4 1k
rcode3 code3_o code3 1k
rcode2 code2_o code2 1k
rcode1 code1_o code1 1k
rcode0 code0_o code0 1k

.ends trim_search_a
