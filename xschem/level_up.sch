v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up} -580 -440 0 0 0.4 0.4 {}
C {iopin.sym} -560 -240 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -200 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -560 -160 0 0 {name=p3 lab=vss}
C {ipin.sym} -560 -120 0 0 {name=p4 lab=a}
C {opin.sym} -560 -80 0 0 {name=p5 lab=y}
C {opin.sym} -560 -40 0 0 {name=p6 lab=y_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 1 {name=M3
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 80 -200 80 -230 {lab=avdd}
N 80 -230 80 -260 {lab=avdd}
C {lab_pin.sym} 80 -260 0 0 {name=l1 sig_type=std_logic lab=avdd}
N 80 -170 80 -120 {lab=n1}
N 80 -120 80 -30 {lab=n1}
C {lab_pin.sym} 80 -120 0 0 {name=l2 sig_type=std_logic lab=n1}
T {L 1u keeps the pull-up weak against
M1/M2, yet charges n1/n2 in about 1 ns} -10 -230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -200 320 -230 {lab=avdd}
N 320 -230 320 -260 {lab=avdd}
C {lab_pin.sym} 320 -260 0 1 {name=l3 sig_type=std_logic lab=avdd}
N 320 -170 320 -120 {lab=n2}
N 320 -120 320 -30 {lab=n2}
C {lab_pin.sym} 320 -120 0 1 {name=l4 sig_type=std_logic lab=n2}
T {same as M3} 430 -230 0 0 0.2 0.2 {}
N 120 -200 140 -200 {lab=n2}
N 140 -200 260 -120 {lab=n2}
N 260 -120 320 -120 {lab=n2}
N 280 -200 260 -200 {lab=n1}
N 260 -200 140 -120 {lab=n1}
N 140 -120 80 -120 {lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=M1
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 0 0 0 {name=l5 sig_type=std_logic lab=a}
N 80 0 80 30 {lab=vss}
N 80 30 80 60 {lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l6 sig_type=std_logic lab=vss}
T {W 6u sinks 200 uA at 1.08 V, ss, -40 C,
three times the 64 uA of M3 at 3.6 V
(2u still flips, 1u does not)} -10 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 1 {name=M2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 0 0 1 {name=l7 sig_type=std_logic lab=dvdd}
N 320 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 sig_type=std_logic lab=vss}
N 320 30 320 60 {lab=a}
C {lab_pin.sym} 320 60 0 1 {name=l9 sig_type=std_logic lab=a}
T {same as M1, pulls n2 down through the
driver while a is low, so no dvdd
inverter is needed} 440 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -200 0 0 {name=M5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 780 -200 780 -230 {lab=avdd}
N 780 -230 780 -260 {lab=avdd}
C {lab_pin.sym} 780 -260 0 1 {name=l10 sig_type=std_logic lab=avdd}
T {small first inverter keeps the load on
n2 low} 890 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=M6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 0 780 30 {lab=vss}
N 780 30 780 60 {lab=vss}
C {lab_pin.sym} 780 60 0 1 {name=l11 sig_type=std_logic lab=vss}
T {half the PMOS width, as in every
inverter here} 890 -30 0 0 0.2 0.2 {}
N 740 -200 740 -100 {lab=n2}
N 740 -100 740 0 {lab=n2}
C {lab_pin.sym} 740 -100 0 0 {name=l12 sig_type=std_logic lab=n2}
N 780 -170 780 -100 {lab=b_n}
N 780 -100 780 -30 {lab=b_n}
N 780 -100 1240 -100 {lab=b_n}
C {lab_pin.sym} 780 -100 0 1 {name=l13 sig_type=std_logic lab=b_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -200 0 0 {name=M7
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 -200 1280 -230 {lab=avdd}
N 1280 -230 1280 -260 {lab=avdd}
C {lab_pin.sym} 1280 -260 0 1 {name=l14 sig_type=std_logic lab=avdd}
T {drives 0.2 pF of switch gates plus wire
in about 1 ns} 1390 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 0 1280 30 {lab=vss}
N 1280 30 1280 60 {lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l15 sig_type=std_logic lab=vss}
T {pulls 0.25 pF down in about 1 ns at 3.0 V} 1390 -30 0 0 0.2 0.2 {}
N 1240 -200 1240 -100 {lab=b_n}
N 1240 -100 1240 0 {lab=b_n}
N 1280 -170 1280 -100 {lab=y}
N 1280 -100 1280 -30 {lab=y}
N 1280 -100 1360 -100 {lab=y}
C {lab_pin.sym} 1360 -100 0 1 {name=l16 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 240 0 0 {name=M9
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 780 240 780 210 {lab=avdd}
N 780 210 780 180 {lab=avdd}
C {lab_pin.sym} 780 180 0 1 {name=l17 sig_type=std_logic lab=avdd}
T {same as M5, y_n buffer} 890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 440 0 0 {name=M10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 440 780 470 {lab=vss}
N 780 470 780 500 {lab=vss}
C {lab_pin.sym} 780 500 0 1 {name=l18 sig_type=std_logic lab=vss}
T {same as M6} 890 410 0 0 0.2 0.2 {}
N 740 240 740 340 {lab=n1}
N 740 340 740 440 {lab=n1}
C {lab_pin.sym} 740 340 0 0 {name=l19 sig_type=std_logic lab=n1}
N 780 270 780 340 {lab=b}
N 780 340 780 410 {lab=b}
N 780 340 1240 340 {lab=b}
C {lab_pin.sym} 780 340 0 1 {name=l20 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 240 0 0 {name=M11
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 240 1280 210 {lab=avdd}
N 1280 210 1280 180 {lab=avdd}
C {lab_pin.sym} 1280 180 0 1 {name=l21 sig_type=std_logic lab=avdd}
T {same as M7} 1390 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 440 0 0 {name=M12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1280 440 1280 470 {lab=vss}
N 1280 470 1280 500 {lab=vss}
C {lab_pin.sym} 1280 500 0 1 {name=l22 sig_type=std_logic lab=vss}
T {same as M8} 1390 410 0 0 0.2 0.2 {}
N 1240 240 1240 340 {lab=b}
N 1240 340 1240 440 {lab=b}
N 1280 270 1280 340 {lab=y_n}
N 1280 340 1280 410 {lab=y_n}
N 1280 340 1360 340 {lab=y_n}
C {lab_pin.sym} 1360 340 0 1 {name=l23 sig_type=std_logic lab=y_n}
