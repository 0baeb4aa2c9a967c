v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up} -580 -520 0 0 0.4 0.4 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -400 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -560 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -560 -320 0 0 {name=p4 lab=a}
C {opin.sym} -560 -280 0 0 {name=p5 lab=y}
C {opin.sym} -560 -240 0 0 {name=p6 lab=y_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -260 20 -290 {lab=dvdd}
N 20 -290 20 -340 {lab=dvdd}
N 20 -60 20 -30 {lab=vss}
N 20 -30 20 20 {lab=vss}
N -20 -260 -20 -160 {lab=a}
N -20 -160 -20 -60 {lab=a}
N 20 -230 20 -160 {lab=a_n}
N 20 -160 20 -90 {lab=a_n}
T {thin oxide for the 1.2 V supply, and
near the smallest size, since its
only load is the gate of M2} 100 -290 0 0 0.2 0.2 {}
T {half the PMOS width, as in every
inverter here} 100 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -340 0 1 {name=l1 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 20 20 0 1 {name=l2 sig_type=std_logic lab=vss}
N -100 -160 -20 -160 {lab=a}
C {lab_pin.sym} -100 -160 0 0 {name=l3 sig_type=std_logic lab=a}
N 20 -160 100 -160 {lab=a_n}
C {lab_pin.sym} 100 -160 0 1 {name=l4 sig_type=std_logic lab=a_n}
T {input inverter} -140 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -260 0 1 {name=M3
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -260 0 0 {name=M4
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -60 0 0 {name=M1
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -60 0 0 {name=M2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 -260 700 -290 {lab=avdd}
N 700 -290 700 -340 {lab=avdd}
N 700 -60 700 -30 {lab=vss}
N 700 -30 700 20 {lab=vss}
N 1280 -260 1280 -290 {lab=avdd}
N 1280 -290 1280 -340 {lab=avdd}
N 1280 -60 1280 -30 {lab=vss}
N 1280 -30 1280 20 {lab=vss}
N 700 -340 1280 -340 {lab=avdd}
N 700 20 1280 20 {lab=vss}
C {lab_pin.sym} 700 -340 0 0 {name=l5 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 700 20 0 0 {name=l6 sig_type=std_logic lab=vss}
N 700 -230 700 -200 {lab=n1}
N 700 -200 700 -160 {lab=n1}
N 700 -160 700 -90 {lab=n1}
N 1280 -230 1280 -200 {lab=n2}
N 1280 -200 1280 -160 {lab=n2}
N 1280 -160 1280 -90 {lab=n2}
N 740 -260 760 -260 {lab=n2}
N 760 -260 1220 -200 {lab=n2}
N 1220 -200 1280 -200 {lab=n2}
N 1240 -260 1220 -260 {lab=n1}
N 1220 -260 760 -200 {lab=n1}
N 760 -200 700 -200 {lab=n1}
C {lab_pin.sym} 700 -160 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 -160 0 1 {name=l8 sig_type=std_logic lab=n2}
N 620 -60 660 -60 {lab=a}
C {lab_pin.sym} 620 -60 0 0 {name=l9 sig_type=std_logic lab=a}
N 1200 -60 1240 -60 {lab=a_n}
C {lab_pin.sym} 1200 -60 0 0 {name=l10 sig_type=std_logic lab=a_n}
T {cross-coupled pair and pull-downs} 780 -440 0 0 0.3 0.3 {}
T {L 1u keeps the pull-up weak against
M1 and M2, yet charges n1 or n2
in about 1 ns} 620 -290 0 1 0.2 0.2 {}
T {same as M3} 1380 -290 0 0 0.2 0.2 {}
T {W 6u sinks about 200 uA at 1.08 V, ss,
-40 C, three times M3 at 3.6 V (1.5u
takes 2.9 ns to flip, 0.6u never does)} 800 -90 0 0 0.2 0.2 {}
T {same as M1, driven from a_n so that
its source stays on vss and a
sees only gates} 1380 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -260 0 0 {name=M5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -60 0 0 {name=M6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 -260 1820 -290 {lab=avdd}
N 1820 -290 1820 -340 {lab=avdd}
N 1820 -60 1820 -30 {lab=vss}
N 1820 -30 1820 20 {lab=vss}
N 1780 -260 1780 -160 {lab=n2}
N 1780 -160 1780 -60 {lab=n2}
N 1820 -230 1820 -160 {lab=b_n}
N 1820 -160 1820 -90 {lab=b_n}
T {small first inverter keeps the load
on n1 and n2 low} 1900 -290 0 0 0.2 0.2 {}
T {half the PMOS width, as in every
inverter here} 1900 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -260 0 0 {name=M7
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -60 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2220 -260 2220 -290 {lab=avdd}
N 2220 -290 2220 -340 {lab=avdd}
N 2220 -60 2220 -30 {lab=vss}
N 2220 -30 2220 20 {lab=vss}
N 2180 -260 2180 -160 {lab=b_n}
N 2180 -160 2180 -60 {lab=b_n}
N 2220 -230 2220 -160 {lab=y}
N 2220 -160 2220 -90 {lab=y}
T {sized for 0.25 pF in about 1 ns, three
times the cal line (30 fF of switch
gates and 50 fF of wire)} 2300 -290 0 0 0.2 0.2 {}
T {pulls 0.25 pF down in about 1 ns
at 3.0 V} 2300 -90 0 0 0.2 0.2 {}
N 1820 -160 2000 -160 {lab=b_n}
N 2000 -160 2180 -160 {lab=b_n}
C {lab_wire.sym} 2000 -160 0 0 {name=l11 sig_type=std_logic lab=b_n}
N 1820 -340 2220 -340 {lab=avdd}
N 1820 20 2220 20 {lab=vss}
C {lab_pin.sym} 1820 -340 0 0 {name=l12 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1820 20 0 0 {name=l13 sig_type=std_logic lab=vss}
N 1740 -160 1780 -160 {lab=n2}
C {lab_pin.sym} 1740 -160 0 0 {name=l14 sig_type=std_logic lab=n2}
N 2220 -160 2300 -160 {lab=y}
C {lab_pin.sym} 2300 -160 0 1 {name=l15 sig_type=std_logic lab=y}
T {output buffer, y} 1740 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=M9
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 500 0 0 {name=M10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 300 1820 270 {lab=avdd}
N 1820 270 1820 220 {lab=avdd}
N 1820 500 1820 530 {lab=vss}
N 1820 530 1820 580 {lab=vss}
N 1780 300 1780 400 {lab=n1}
N 1780 400 1780 500 {lab=n1}
N 1820 330 1820 400 {lab=b}
N 1820 400 1820 470 {lab=b}
T {same as M5} 1900 270 0 0 0.2 0.2 {}
T {same as M6} 1900 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=M11
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 500 0 0 {name=M12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2220 300 2220 270 {lab=avdd}
N 2220 270 2220 220 {lab=avdd}
N 2220 500 2220 530 {lab=vss}
N 2220 530 2220 580 {lab=vss}
N 2180 300 2180 400 {lab=b}
N 2180 400 2180 500 {lab=b}
N 2220 330 2220 400 {lab=y_n}
N 2220 400 2220 470 {lab=y_n}
T {same as M7} 2300 270 0 0 0.2 0.2 {}
T {same as M8} 2300 470 0 0 0.2 0.2 {}
N 1820 400 2000 400 {lab=b}
N 2000 400 2180 400 {lab=b}
C {lab_wire.sym} 2000 400 0 0 {name=l16 sig_type=std_logic lab=b}
N 1820 220 2220 220 {lab=avdd}
N 1820 580 2220 580 {lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1820 580 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1740 400 1780 400 {lab=n1}
C {lab_pin.sym} 1740 400 0 0 {name=l19 sig_type=std_logic lab=n1}
N 2220 400 2300 400 {lab=y_n}
C {lab_pin.sym} 2300 400 0 1 {name=l20 sig_type=std_logic lab=y_n}
T {output buffer, y_n} 1740 120 0 0 0.3 0.3 {}
