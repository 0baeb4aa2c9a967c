v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing_stage} -580 -800 0 0 0.4 0.4 {}
C {iopin.sym} -560 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -520 0 0 {name=p3 lab=ntop_a}
C {ipin.sym} -560 -480 0 0 {name=p4 lab=ntop_b}
C {ipin.sym} -560 -440 0 0 {name=p5 lab=nbot_a}
C {ipin.sym} -560 -400 0 0 {name=p6 lab=nbot_b}
C {opin.sym} -560 -360 0 0 {name=p7 lab=gp}
C {opin.sym} -560 -320 0 0 {name=p8 lab=gn}
C {ipin.sym} -560 -280 0 0 {name=p9 lab=vbn}
C {ipin.sym} -560 -240 0 0 {name=p10 lab=vcn}
C {ipin.sym} -560 -200 0 0 {name=p11 lab=vcp}
C {ipin.sym} -560 -160 0 0 {name=p12 lab=vabp}
C {ipin.sym} -560 -120 0 0 {name=p13 lab=vabn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP5
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -600 20 -630 {lab=avdd}
N 20 -630 20 -660 {lab=avdd}
C {lab_pin.sym} 20 -660 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=gmir}
N 20 -570 20 -490 {lab=ntop_a}
N 20 -490 20 -410 {lab=ntop_a}
C {lab_pin.sym} 20 -490 0 1 {name=l3 sig_type=std_logic lab=ntop_a}
T {30 to 50 uA at Vov 0.23 V; L for matching} 130 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=MP6
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -600 1020 -630 {lab=avdd}
N 1020 -630 1020 -660 {lab=avdd}
C {lab_pin.sym} 1020 -660 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 -600 0 0 {name=l5 sig_type=std_logic lab=gmir}
N 1020 -570 1020 -490 {lab=ntop_b}
N 1020 -490 1020 -410 {lab=ntop_b}
C {lab_pin.sym} 1020 -490 0 1 {name=l6 sig_type=std_logic lab=ntop_b}
T {same as MP5} 1130 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MP7
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -380 0 0 {name=l7 sig_type=std_logic lab=vcp}
N 20 -380 100 -380 {lab=avdd}
C {lab_pin.sym} 100 -380 0 1 {name=l8 sig_type=std_logic lab=avdd}
N 20 -350 20 -220 {lab=gmir}
N 20 -220 20 -190 {lab=gmir}
N 20 -220 520 -220 {lab=gmir}
N 520 -220 520 -190 {lab=gmir}
C {lab_pin.sym} 520 -220 0 1 {name=l9 sig_type=std_logic lab=gmir}
T {cascode, low Vdsat} 130 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -380 0 0 {name=MP8
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -380 0 0 {name=l10 sig_type=std_logic lab=vcp}
N 1020 -380 1100 -380 {lab=avdd}
C {lab_pin.sym} 1100 -380 0 1 {name=l11 sig_type=std_logic lab=avdd}
N 1020 -350 1020 -220 {lab=gp}
N 1020 -220 1020 -190 {lab=gp}
N 1020 -220 1520 -220 {lab=gp}
N 1520 -220 1520 -190 {lab=gp}
C {lab_pin.sym} 1520 -220 0 1 {name=l12 sig_type=std_logic lab=gp}
T {same as MP7} 1130 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M25
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -160 0 0 {name=l13 sig_type=std_logic lab=vabp}
N 20 -160 100 -160 {lab=avdd}
C {lab_pin.sym} 100 -160 0 1 {name=l14 sig_type=std_logic lab=avdd}
N 20 -130 20 -100 {lab=fcs}
N 20 -100 520 -100 {lab=fcs}
N 520 -100 520 -130 {lab=fcs}
N 20 -100 20 30 {lab=fcs}
C {lab_pin.sym} 520 -100 0 1 {name=l15 sig_type=std_logic lab=fcs}
T {floating source, copy of MPAB} 130 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=M26
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -160 0 0 {name=l16 sig_type=std_logic lab=vabn}
N 520 -160 600 -160 {lab=vss}
C {lab_pin.sym} 600 -160 0 1 {name=l17 sig_type=std_logic lab=vss}
T {floating source, copy of MNAB} 630 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -160 0 0 {name=MPAB
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -160 0 0 {name=l18 sig_type=std_logic lab=vabp}
N 1020 -160 1100 -160 {lab=avdd}
C {lab_pin.sym} 1100 -160 0 1 {name=l19 sig_type=std_logic lab=avdd}
N 1020 -130 1020 -100 {lab=gn}
N 1020 -100 1520 -100 {lab=gn}
N 1520 -100 1520 -130 {lab=gn}
N 1020 -100 1020 30 {lab=gn}
C {lab_pin.sym} 1520 -100 0 1 {name=l20 sig_type=std_logic lab=gn}
T {class AB, 12 uA; 5x its replica in the bias} 1130 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -160 0 0 {name=MNAB
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -160 0 0 {name=l21 sig_type=std_logic lab=vabn}
N 1520 -160 1600 -160 {lab=vss}
C {lab_pin.sym} 1600 -160 0 1 {name=l22 sig_type=std_logic lab=vss}
T {class AB, 12 uA; 6x its replica in the bias} 1630 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN11
l=0.5u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 60 0 0 {name=l23 sig_type=std_logic lab=vcn}
N 20 60 100 60 {lab=vss}
C {lab_pin.sym} 100 60 0 1 {name=l24 sig_type=std_logic lab=vss}
N 20 90 20 170 {lab=nbot_a}
N 20 170 20 250 {lab=nbot_a}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=nbot_a}
T {cascode, low Vdsat} 130 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=MN12
l=0.5u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 60 0 0 {name=l26 sig_type=std_logic lab=vcn}
N 1020 60 1100 60 {lab=vss}
C {lab_pin.sym} 1100 60 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1020 90 1020 170 {lab=nbot_b}
N 1020 170 1020 250 {lab=nbot_b}
C {lab_pin.sym} 1020 170 0 1 {name=l28 sig_type=std_logic lab=nbot_b}
T {same as MN11} 1130 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MN9
l=2u
w=2u
ng=1
m=30
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 280 0 0 {name=l29 sig_type=std_logic lab=vbn}
N 20 280 20 310 {lab=vss}
N 20 310 20 340 {lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l30 sig_type=std_logic lab=vss}
T {30 uA folding source, thirty bias units} 130 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 0 {name=MN10
l=2u
w=2u
ng=1
m=30
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 280 0 0 {name=l31 sig_type=std_logic lab=vbn}
N 1020 280 1020 310 {lab=vss}
N 1020 310 1020 340 {lab=vss}
C {lab_pin.sym} 1020 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {same as MN9} 1130 250 0 0 0.2 0.2 {}
T {estimated wire load} 2060 -500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -380 0 0 {name=Cw1
m=1
value=30f
lvs_ignore=open}
N 2100 -410 2100 -440 {lab=ntop_a}
C {lab_pin.sym} 2100 -440 0 1 {name=l33 sig_type=std_logic lab=ntop_a}
N 2100 -350 2100 -320 {lab=vss}
C {lab_pin.sym} 2100 -320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -380 0 0 {name=Cw2
m=1
value=30f
lvs_ignore=open}
N 2300 -410 2300 -440 {lab=ntop_b}
C {lab_pin.sym} 2300 -440 0 1 {name=l35 sig_type=std_logic lab=ntop_b}
N 2300 -350 2300 -320 {lab=vss}
C {lab_pin.sym} 2300 -320 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2500 -380 0 0 {name=Cw3
m=1
value=30f
lvs_ignore=open}
N 2500 -410 2500 -440 {lab=nbot_a}
C {lab_pin.sym} 2500 -440 0 1 {name=l37 sig_type=std_logic lab=nbot_a}
N 2500 -350 2500 -320 {lab=vss}
C {lab_pin.sym} 2500 -320 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2700 -380 0 0 {name=Cw4
m=1
value=30f
lvs_ignore=open}
N 2700 -410 2700 -440 {lab=nbot_b}
C {lab_pin.sym} 2700 -440 0 1 {name=l39 sig_type=std_logic lab=nbot_b}
N 2700 -350 2700 -320 {lab=vss}
C {lab_pin.sym} 2700 -320 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 -160 0 0 {name=Cw5
m=1
value=20f
lvs_ignore=open}
N 2100 -190 2100 -220 {lab=gp}
C {lab_pin.sym} 2100 -220 0 1 {name=l41 sig_type=std_logic lab=gp}
N 2100 -130 2100 -100 {lab=vss}
C {lab_pin.sym} 2100 -100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -160 0 0 {name=Cw6
m=1
value=20f
lvs_ignore=open}
N 2300 -190 2300 -220 {lab=gn}
C {lab_pin.sym} 2300 -220 0 1 {name=l43 sig_type=std_logic lab=gn}
N 2300 -130 2300 -100 {lab=vss}
C {lab_pin.sym} 2300 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2500 -160 0 0 {name=Cw7
m=1
value=20f
lvs_ignore=open}
N 2500 -190 2500 -220 {lab=gmir}
C {lab_pin.sym} 2500 -220 0 1 {name=l45 sig_type=std_logic lab=gmir}
N 2500 -130 2500 -100 {lab=vss}
C {lab_pin.sym} 2500 -100 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2700 -160 0 0 {name=Cw8
m=1
value=20f
lvs_ignore=open}
N 2700 -190 2700 -220 {lab=fcs}
C {lab_pin.sym} 2700 -220 0 1 {name=l47 sig_type=std_logic lab=fcs}
N 2700 -130 2700 -100 {lab=vss}
C {lab_pin.sym} 2700 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
