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
vcal cal_d 0 0
vrst rst_d 0 0
vc6 code_d6 0 {dvdd}
vc5 code_d5 0 0
vc4 code_d4 0 0
vc3 code_d3 0 0
vc2 code_d2 0 0
vc1 code_d1 0 0
vc0 code_d0 0 0
xbuf_cal cal_l cal_d dvdd 0 sg13g2_buf_1
xbuf_rst rst_l rst_d dvdd 0 sg13g2_buf_1
xbuf_c6 code_l6 code_d6 dvdd 0 sg13g2_buf_1
xbuf_c5 code_l5 code_d5 dvdd 0 sg13g2_buf_1
xbuf_c4 code_l4 code_d4 dvdd 0 sg13g2_buf_1
xbuf_c3 code_l3 code_d3 dvdd 0 sg13g2_buf_1
xbuf_c2 code_l2 code_d2 dvdd 0 sg13g2_buf_1
xbuf_c1 code_l1 code_d1 dvdd 0 sg13g2_buf_1
xbuf_c0 code_l0 code_d0 dvdd 0 sg13g2_buf_1
