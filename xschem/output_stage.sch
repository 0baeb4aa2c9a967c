v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage} -580 -420 0 0 0.4 0.4 {}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=gp}
C {ipin.sym} -560 -80 0 0 {name=p4 lab=gn}
C {opin.sym} -560 -40 0 0 {name=p5 lab=out}
C {ipin.sym} -560 0 0 0 {name=p6 lab=cal}
C {ipin.sym} -560 40 0 0 {name=p7 lab=cal_n}
C {ipin.sym} -560 80 0 0 {name=p8 lab=rst}
C {ipin.sym} -560 120 0 0 {name=p9 lab=rst_n}
C {ipin.sym} -560 160 0 0 {name=p10 lab=vqp}
C {ipin.sym} -560 200 0 0 {name=p11 lab=vqn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=MPO
l=0.5u
w=60u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2620 -200 2620 -230 {lab=avdd}
N 2620 -230 2620 -260 {lab=avdd}
C {lab_pin.sym} 2620 -260 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l2 sig_type=std_logic lab=gp}
N 2620 -170 2620 0 {lab=out}
T {Iq 60 uA, gm 0.58 mS; 135 uA at 150 mV from the rail} 2730 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 200 0 0 {name=MNO
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 170 2620 0 {lab=out}
C {lab_pin.sym} 2580 200 0 0 {name=l3 sig_type=std_logic lab=gn}
N 2620 200 2620 230 {lab=vss}
N 2620 230 2620 260 {lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Iq 60 uA, gm 0.72 mS} 2730 170 0 0 0.2 0.2 {}
N 2620 0 3000 0 {lab=out}
C {lab_pin.sym} 3000 0 0 1 {name=l5 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CM1
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X
}
N 1200 -230 1200 -260 {lab=gp}
C {lab_pin.sym} 1200 -260 0 1 {name=l6 sig_type=std_logic lab=gp}
N 1200 -170 1200 -140 {lab=mc1}
C {lab_pin.sym} 1200 -140 0 1 {name=l7 sig_type=std_logic lab=mc1}
T {8 pF: ugf = 100 uS / (2 pi 16 pF)} 1300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CM2
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X
}
N 1200 170 1200 140 {lab=gn}
C {lab_pin.sym} 1200 140 0 1 {name=l8 sig_type=std_logic lab=gn}
N 1200 230 1200 260 {lab=mc2}
C {lab_pin.sym} 1200 260 0 1 {name=l9 sig_type=std_logic lab=mc2}
T {8 pF} 1300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=SM1N
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 -230 1620 -260 {lab=mc1}
C {lab_pin.sym} 1620 -260 0 1 {name=l10 sig_type=std_logic lab=mc1}
C {lab_pin.sym} 1580 -200 0 0 {name=l11 sig_type=std_logic lab=cal_n}
N 1620 -170 1620 -140 {lab=out}
C {lab_pin.sym} 1620 -140 0 1 {name=l12 sig_type=std_logic lab=out}
N 1620 -200 1700 -200 {lab=vss}
C {lab_pin.sym} 1700 -200 0 1 {name=l13 sig_type=std_logic lab=vss}
T {Sm, with its PMOS near 1/gm2 in series with Cm1} 1730 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -200 0 0 {name=SM1P
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -230 2120 -260 {lab=out}
C {lab_pin.sym} 2120 -260 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 -200 0 0 {name=l15 sig_type=std_logic lab=cal}
N 2120 -170 2120 -140 {lab=mc1}
C {lab_pin.sym} 2120 -140 0 1 {name=l16 sig_type=std_logic lab=mc1}
N 2120 -200 2200 -200 {lab=avdd}
C {lab_pin.sym} 2200 -200 0 1 {name=l17 sig_type=std_logic lab=avdd}
T {Sm, PMOS half} 2230 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=SM2N
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1620 170 1620 140 {lab=mc2}
C {lab_pin.sym} 1620 140 0 1 {name=l18 sig_type=std_logic lab=mc2}
C {lab_pin.sym} 1580 200 0 0 {name=l19 sig_type=std_logic lab=cal_n}
N 1620 230 1620 260 {lab=out}
C {lab_pin.sym} 1620 260 0 1 {name=l20 sig_type=std_logic lab=out}
N 1620 200 1700 200 {lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {same as SM1N} 1730 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=SM2P
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 170 2120 140 {lab=out}
C {lab_pin.sym} 2120 140 0 1 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 200 0 0 {name=l23 sig_type=std_logic lab=cal}
N 2120 230 2120 260 {lab=mc2}
C {lab_pin.sym} 2120 260 0 1 {name=l24 sig_type=std_logic lab=mc2}
N 2120 200 2200 200 {lab=avdd}
C {lab_pin.sym} 2200 200 0 1 {name=l25 sig_type=std_logic lab=avdd}
T {same as SM1P} 2230 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=SRPN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -230 20 -260 {lab=gp}
C {lab_pin.sym} 20 -260 0 1 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 -200 0 0 {name=l27 sig_type=std_logic lab=rst}
N 20 -170 20 -140 {lab=vqp}
C {lab_pin.sym} 20 -140 0 1 {name=l28 sig_type=std_logic lab=vqp}
N 20 -200 100 -200 {lab=vss}
C {lab_pin.sym} 100 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
T {reset of gp, any level} 130 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=SRPP
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -230 520 -260 {lab=vqp}
C {lab_pin.sym} 520 -260 0 1 {name=l30 sig_type=std_logic lab=vqp}
C {lab_pin.sym} 480 -200 0 0 {name=l31 sig_type=std_logic lab=rst_n}
N 520 -170 520 -140 {lab=gp}
C {lab_pin.sym} 520 -140 0 1 {name=l32 sig_type=std_logic lab=gp}
N 520 -200 600 -200 {lab=avdd}
C {lab_pin.sym} 600 -200 0 1 {name=l33 sig_type=std_logic lab=avdd}
T {reset of gp, PMOS half} 630 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=SRNN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 170 20 140 {lab=gn}
C {lab_pin.sym} 20 140 0 1 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=rst}
N 20 230 20 260 {lab=vqn}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vqn}
N 20 200 100 200 {lab=vss}
C {lab_pin.sym} 100 200 0 1 {name=l37 sig_type=std_logic lab=vss}
T {reset of gn} 130 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=SRNP
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 170 520 140 {lab=vqn}
C {lab_pin.sym} 520 140 0 1 {name=l38 sig_type=std_logic lab=vqn}
C {lab_pin.sym} 480 200 0 0 {name=l39 sig_type=std_logic lab=rst_n}
N 520 230 520 260 {lab=gn}
C {lab_pin.sym} 520 260 0 1 {name=l40 sig_type=std_logic lab=gn}
N 520 200 600 200 {lab=avdd}
C {lab_pin.sym} 600 200 0 1 {name=l41 sig_type=std_logic lab=avdd}
T {reset of gn, PMOS half} 630 170 0 0 0.2 0.2 {}
T {estimated wire load} 2960 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 60 0 0 {name=Cw1
m=1
value=50f
lvs_ignore=open}
N 3000 0 3000 30 {lab=out}
N 3000 90 3000 120 {lab=vss}
C {lab_pin.sym} 3000 120 0 1 {name=l42 sig_type=std_logic lab=vss}
