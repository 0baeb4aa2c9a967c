v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_switches} -580 -300 0 0 0.4 0.4 {}
C {iopin.sym} -560 -180 0 1 {name=p1 lab=avdd}
C {iopin.sym} -560 900 0 1 {name=p2 lab=vss}
C {iopin.sym} -560 -60 0 1 {name=p3 lab=inp}
C {iopin.sym} -560 660 0 1 {name=p4 lab=inn}
C {iopin.sym} -560 300 0 1 {name=p5 lab=mid}
C {iopin.sym} 920 180 0 0 {name=p6 lab=in_p}
C {iopin.sym} 920 660 0 0 {name=p7 lab=in_n}
C {ipin.sym} -560 780 0 0 {name=p8 lab=cal}
C {ipin.sym} -560 840 0 0 {name=p9 lab=cal_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=cal_n}
N -20 0 -60 0 {lab=cal_n}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {S1, closed while cal is low} -120 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=M2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=cal}
N 320 0 280 0 {lab=cal}
N 360 0 440 0 {lab=avdd}
C {lab_pin.sym} 440 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {NMOS 2u and PMOS 4u give 2.5 kOhm worst
case near mid-supply at ss, 3.0 V, -40 C,
half the 5 kOhm limit, with little
charge injection} 520 -30 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=inp}
N 20 -60 360 -60 {lab=inp}
N 360 -60 360 -30 {lab=inp}
N 20 30 20 60 {lab=in_p}
N 20 60 360 60 {lab=in_p}
N 360 60 360 30 {lab=in_p}
N -560 -60 20 -60 {lab=inp}
N 360 60 820 60 {lab=in_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 240 0 0 {name=l5 sig_type=std_logic lab=cal}
N -20 240 -60 240 {lab=cal}
N 20 240 100 240 {lab=vss}
C {lab_pin.sym} 100 240 0 1 {name=l6 sig_type=std_logic lab=vss}
T {S3, closed while cal is high} -120 220 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 240 0 0 {name=M6
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 240 0 0 {name=l7 sig_type=std_logic lab=cal_n}
N 320 240 280 240 {lab=cal_n}
N 360 240 440 240 {lab=avdd}
C {lab_pin.sym} 440 240 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {same as M2} 520 210 0 0 0.2 0.2 {}
N 20 210 20 180 {lab=mid}
N 20 180 360 180 {lab=mid}
N 360 180 360 210 {lab=mid}
N 20 270 20 300 {lab=in_p}
N 20 300 360 300 {lab=in_p}
N 360 300 360 270 {lab=in_p}
N 360 300 820 300 {lab=in_p}
N 820 60 820 180 {lab=in_p}
N 820 180 820 300 {lab=in_p}
N 820 180 920 180 {lab=in_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 480 0 0 {name=l9 sig_type=std_logic lab=cal}
N -20 480 -60 480 {lab=cal}
N 20 480 100 480 {lab=vss}
C {lab_pin.sym} 100 480 0 1 {name=l10 sig_type=std_logic lab=vss}
T {S4, same size and
orientation as S3} -120 460 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 480 0 0 {name=M8
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 480 0 0 {name=l11 sig_type=std_logic lab=cal_n}
N 320 480 280 480 {lab=cal_n}
N 360 480 440 480 {lab=avdd}
C {lab_pin.sym} 440 480 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {same as M2} 520 450 0 0 0.2 0.2 {}
N 20 450 20 420 {lab=mid}
N 20 420 360 420 {lab=mid}
N 360 420 360 450 {lab=mid}
N 20 510 20 540 {lab=in_n}
N 20 540 360 540 {lab=in_n}
N 360 540 360 510 {lab=in_n}
N -400 180 20 180 {lab=mid}
N -400 420 20 420 {lab=mid}
N -400 180 -400 300 {lab=mid}
N -400 300 -400 420 {lab=mid}
N -560 300 -400 300 {lab=mid}
N 360 540 820 540 {lab=in_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 720 0 0 {name=l13 sig_type=std_logic lab=cal_n}
N -20 720 -60 720 {lab=cal_n}
N 20 720 100 720 {lab=vss}
C {lab_pin.sym} 100 720 0 1 {name=l14 sig_type=std_logic lab=vss}
T {S2, same as S1} -120 700 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 720 0 0 {name=M4
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 720 0 0 {name=l15 sig_type=std_logic lab=cal}
N 320 720 280 720 {lab=cal}
N 360 720 440 720 {lab=avdd}
C {lab_pin.sym} 440 720 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {same as M2} 520 690 0 0 0.2 0.2 {}
N 20 690 20 660 {lab=inn}
N 20 660 360 660 {lab=inn}
N 360 660 360 690 {lab=inn}
N 20 750 20 780 {lab=in_n}
N 20 780 360 780 {lab=in_n}
N 360 780 360 750 {lab=in_n}
N -560 660 20 660 {lab=inn}
N 360 780 820 780 {lab=in_n}
N 820 540 820 660 {lab=in_n}
N 820 660 820 780 {lab=in_n}
N 820 660 920 660 {lab=in_n}
