* Shared bench fixture: supplies, the 1 uA reference and the logic's outputs
* held at dvdd levels as in run (cal 0, rst 0, code 64).

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vmid mid 0 {vdd/2}
* reference from the microcontroller's bias block, 100 MOhm output resistance
iref avdd ibias 1u
rref avdd ibias 100meg

vcal cal_l 0 0
vrst rst_l 0 0
vc6 code_l6 0 {dvdd}
vc5 code_l5 0 0
vc4 code_l4 0 0
vc3 code_l3 0 0
vc2 code_l2 0 0
vc1 code_l1 0 0
vc0 code_l0 0 0
