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

* wire loads, from the floor plan
* Each is its route's length at 0.22 fF/um, a Metal2 or Metal3 track with its
* neighbours at twice the minimum space (Floor plan, Wire loads).
* output-stage gates
cw_gp gp vss 48f
cw_gn gn vss 48f

* folding nodes
cw_ntop_a ntop_a vss 53f
cw_ntop_b ntop_b vss 53f
cw_nbot_a nbot_a vss 24f
cw_nbot_b nbot_b vss 103f

* DAC reference lines
cw_vu vu vss 13f
cw_vr vr vss 13f

* bias lines
cw_ibias ibias vss 132f
cw_vbp vbp vss 122f
cw_vcp vcp vss 122f
cw_vrn vrn vss 20f
cw_vrp vrp vss 20f
cw_vcn vcn vss 20f
cw_vabp vabp vss 20f
cw_vabn vabn vss 20f
cw_ifold ifold vss 20f
cw_vqp vqp vss 88f
cw_vqn vqn vss 88f
.ends opamp
