* opamp: two-stage Miller amplifier with its bias and trim DAC

.subckt opamp avdd vss in_p in_n out ibias cal cal_n rst rst_n
+ c6 c5 c4 c3 c2 c1 c0 c6_n c5_n c4_n c3_n c2_n c1_n c0_n bias_ok
xbias avdd vss ibias vcn vbp vcp vrn vrp vabp vabn vqp vqn ifold bias_ok bias_network
xin avdd vss in_p in_n ibias vbp vrn vrp ntop_a ntop_b nbot_a nbot_b input_stage
xsum avdd vss ntop_a ntop_b nbot_a nbot_b gp gn ifold vcn vcp vabp vabn summing_stage
xout avdd vss gp gn out cal cal_n rst rst_n vqp vqn output_stage
xref avdd vss ibias vbp vcp vu vr dac_reference
xdac avdd vss vu vr nbot_a nbot_b cal cal_n c6 c5 c4 c3 c2 c1 c0
+ c6_n c5_n c4_n c3_n c2_n c1_n c0_n trim_dac
.ends opamp
