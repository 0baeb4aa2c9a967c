* Shared bench fixture: supplies, the 1 uA reference and the logic's outputs
* held at dvdd levels as in run (cal 0, rst 0, code 64).

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
* reference from the microcontroller's bias block, 100 MOhm output resistance
iref avdd ibias 1u
rref avdd ibias 100meg

* logic outputs
* Each source stands for a flip-flop and drives its line through a kit buffer
* on dvdd, as the logic will.
* A DC bench moves cal and the code with alterparam and reset, not alter, so
* that the level shifters' guesses in nodesets.inc follow the state it sets.
.param s_cal=0 s_c6=1 s_c5=0 s_c4=0 s_c3=0 s_c2=0 s_c1=0 s_c0=0
vcal cal_d 0 {s_cal*dvdd}
vrst rst_d 0 0
vc6 code_d6 0 {s_c6*dvdd}
vc5 code_d5 0 {s_c5*dvdd}
vc4 code_d4 0 {s_c4*dvdd}
vc3 code_d3 0 {s_c3*dvdd}
vc2 code_d2 0 {s_c2*dvdd}
vc1 code_d1 0 {s_c1*dvdd}
vc0 code_d0 0 {s_c0*dvdd}
xbuf_cal cal_l cal_d dvdd 0 sg13g2_buf_1
xbuf_rst rst_l rst_d dvdd 0 sg13g2_buf_1
xbuf_c6 code_l6 code_d6 dvdd 0 sg13g2_buf_1
xbuf_c5 code_l5 code_d5 dvdd 0 sg13g2_buf_1
xbuf_c4 code_l4 code_d4 dvdd 0 sg13g2_buf_1
xbuf_c3 code_l3 code_d3 dvdd 0 sg13g2_buf_1
xbuf_c2 code_l2 code_d2 dvdd 0 sg13g2_buf_1
xbuf_c1 code_l1 code_d1 dvdd 0 sg13g2_buf_1
xbuf_c0 code_l0 code_d0 dvdd 0 sg13g2_buf_1

