v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_switches} -580 -400 0 0 0.4 0.4 {}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -120 0 0 {name=p3 lab=inp}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=inn}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=mid}
C {iopin.sym} -560 0 0 0 {name=p6 lab=in_p}
C {iopin.sym} -560 40 0 0 {name=p7 lab=in_n}
C {ipin.sym} -560 80 0 0 {name=p8 lab=cal}
C {ipin.sym} -560 120 0 0 {name=p9 lab=cal_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=cal_n}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {S1, closed while cal is low} -80 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=cal}
N 260 0 340 0 {lab=avdd}
C {lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {NMOS 2u and PMOS 4u give 2.5 kOhm worst
case near mid-supply at ss, 3.0 V,
-40 C, half the 5 kOhm limit, with little
charge injection} 400 -30 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=inp}
N 20 -60 260 -60 {lab=inp}
N 260 -60 260 -30 {lab=inp}
C {lab_pin.sym} 20 -60 0 0 {name=l5 sig_type=std_logic lab=inp}
N 20 30 20 60 {lab=in_p}
N 20 60 260 60 {lab=in_p}
N 260 60 260 30 {lab=in_p}
C {lab_pin.sym} 20 60 0 0 {name=l6 sig_type=std_logic lab=in_p}
N 260 60 920 60 {lab=in_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 0 0 0 {name=l7 sig_type=std_logic lab=cal}
N 920 0 1000 0 {lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {S3, closed while cal is high} 820 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=M6
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 0 0 0 {name=l9 sig_type=std_logic lab=cal_n}
N 1160 0 1240 0 {lab=avdd}
C {lab_pin.sym} 1240 0 0 1 {name=l10 sig_type=std_logic lab=avdd}
T {same size as S1} 1300 -30 0 0 0.2 0.2 {}
N 920 -30 920 -60 {lab=mid}
N 920 -60 1160 -60 {lab=mid}
N 1160 -60 1160 -30 {lab=mid}
N 920 30 920 60 {lab=in_p}
N 920 60 1160 60 {lab=in_p}
N 1160 60 1160 30 {lab=in_p}
N 1160 -60 1490 -60 {lab=mid}
N 1490 -60 1820 -60 {lab=mid}
C {lab_pin.sym} 1490 -60 0 1 {name=l11 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l12 sig_type=std_logic lab=cal}
N 1820 0 1900 0 {lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {S4, same size and orientation as S3} 1720 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 0 0 0 {name=M8
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 0 0 0 {name=l14 sig_type=std_logic lab=cal_n}
N 2060 0 2140 0 {lab=avdd}
C {lab_pin.sym} 2140 0 0 1 {name=l15 sig_type=std_logic lab=avdd}
T {same as S3} 2200 -30 0 0 0.2 0.2 {}
N 1820 -30 1820 -60 {lab=mid}
N 1820 -60 2060 -60 {lab=mid}
N 2060 -60 2060 -30 {lab=mid}
N 1820 30 1820 60 {lab=in_n}
N 1820 60 2060 60 {lab=in_n}
N 2060 60 2060 30 {lab=in_n}
N 2060 60 2720 60 {lab=in_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2680 0 0 0 {name=l16 sig_type=std_logic lab=cal_n}
N 2720 0 2800 0 {lab=vss}
C {lab_pin.sym} 2800 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {S2, same as S1} 2620 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 0 0 0 {name=M4
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 0 0 0 {name=l18 sig_type=std_logic lab=cal}
N 2960 0 3040 0 {lab=avdd}
C {lab_pin.sym} 3040 0 0 1 {name=l19 sig_type=std_logic lab=avdd}
T {same as S1} 3100 -30 0 0 0.2 0.2 {}
N 2720 -30 2720 -60 {lab=inn}
N 2720 -60 2960 -60 {lab=inn}
N 2960 -60 2960 -30 {lab=inn}
C {lab_pin.sym} 2960 -60 0 1 {name=l20 sig_type=std_logic lab=inn}
N 2720 30 2720 60 {lab=in_n}
N 2720 60 2960 60 {lab=in_n}
N 2960 60 2960 30 {lab=in_n}
C {lab_pin.sym} 2960 60 0 1 {name=l21 sig_type=std_logic lab=in_n}
