v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_network} -580 -700 0 0 0.4 0.4 {}
C {iopin.sym} -560 -500 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -420 0 0 {name=p3 lab=ibias}
C {opin.sym} -560 -380 0 0 {name=p4 lab=vcn}
C {opin.sym} -560 -340 0 0 {name=p5 lab=vbp}
C {opin.sym} -560 -300 0 0 {name=p6 lab=vcp}
C {opin.sym} -560 -260 0 0 {name=p7 lab=vrn}
C {opin.sym} -560 -220 0 0 {name=p8 lab=vrp}
C {opin.sym} -560 -180 0 0 {name=p9 lab=vabp}
C {opin.sym} -560 -140 0 0 {name=p10 lab=vabn}
C {opin.sym} -560 -100 0 0 {name=p11 lab=vqp}
C {opin.sym} -560 -60 0 0 {name=p12 lab=vqn}
C {opin.sym} -560 -20 0 0 {name=p13 lab=idac}
C {opin.sym} -560 20 0 0 {name=p14 lab=bias_ok}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l1 sig_type=std_logic lab=ibias}
N 20 300 20 330 {lab=vss}
N 20 330 20 360 {lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 110 20 190 {lab=nb1}
N 20 190 20 270 {lab=nb1}
C {lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=nb1}
T {bias unit, 1 uA at Vov 0.14 V} 130 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MB2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 50 20 20 {lab=ibias}
C {lab_pin.sym} 20 20 0 1 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 80 0 0 {name=l5 sig_type=std_logic lab=vcn}
N 20 80 100 80 {lab=vss}
C {lab_pin.sym} 100 80 0 1 {name=l6 sig_type=std_logic lab=vss}
T {cascode of the reference, wide swing} 130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MB3
l=14u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 300 0 0 {name=l7 sig_type=std_logic lab=vcn}
N 520 300 520 330 {lab=vss}
N 520 330 520 360 {lab=vss}
C {lab_pin.sym} 520 360 0 1 {name=l8 sig_type=std_logic lab=vss}
T {weak diode: vcn puts 0.3 V under the cascodes} 630 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=PC1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -500 520 -530 {lab=avdd}
N 520 -530 520 -560 {lab=avdd}
C {lab_pin.sym} 520 -560 0 1 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 480 -500 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 520 -470 520 -390 {lab=pc1}
N 520 -390 520 -310 {lab=pc1}
C {lab_pin.sym} 520 -390 0 1 {name=l11 sig_type=std_logic lab=pc1}
T {1 uA for vcn} 630 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -280 0 0 {name=PC2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -280 0 0 {name=l12 sig_type=std_logic lab=vcp}
N 520 -280 600 -280 {lab=avdd}
C {lab_pin.sym} 600 -280 0 1 {name=l13 sig_type=std_logic lab=avdd}
N 520 -250 520 -100 {lab=vcn}
N 520 -100 520 270 {lab=vcn}
C {lab_pin.sym} 520 -100 0 1 {name=l14 sig_type=std_logic lab=vcn}
T {cascode} 630 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=NB1
l=2.3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l15 sig_type=std_logic lab=ibias}
N 1020 300 1020 330 {lab=vss}
N 1020 330 1020 360 {lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1020 110 1020 190 {lab=vbp}
N 1020 190 1020 270 {lab=vbp}
C {lab_pin.sym} 1020 190 0 1 {name=l17 sig_type=std_logic lab=vbp}
T {1 uA for the PMOS reference; no cascode,
so vbp does not wait for vcn; 0.3 um longer
for its 2.4 V drain} 1130 270 0 0 0.2 0.2 {}
N 1020 50 1020 110 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -280 0 0 {name=PB2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -280 0 0 {name=l20 sig_type=std_logic lab=vcp}
N 1020 -280 1100 -280 {lab=avdd}
C {lab_pin.sym} 1100 -280 0 1 {name=l21 sig_type=std_logic lab=avdd}
N 1020 -250 1020 -100 {lab=vbp}
N 1020 -100 1020 50 {lab=vbp}
C {lab_pin.sym} 1020 -100 0 1 {name=l22 sig_type=std_logic lab=vbp}
T {cascode of the PMOS reference, wide swing} 1130 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -500 0 0 {name=PB1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -500 1020 -530 {lab=avdd}
N 1020 -530 1020 -560 {lab=avdd}
C {lab_pin.sym} 1020 -560 0 1 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 980 -500 0 0 {name=l24 sig_type=std_logic lab=vbp}
N 1020 -470 1020 -390 {lab=pb1}
N 1020 -390 1020 -310 {lab=pb1}
C {lab_pin.sym} 1020 -390 0 1 {name=l25 sig_type=std_logic lab=pb1}
T {PMOS bias unit, 1 uA} 1130 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=NC1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 300 0 0 {name=l26 sig_type=std_logic lab=ibias}
N 1520 300 1520 330 {lab=vss}
N 1520 330 1520 360 {lab=vss}
C {lab_pin.sym} 1520 360 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1520 110 1520 190 {lab=vcp}
N 1520 190 1520 270 {lab=vcp}
C {lab_pin.sym} 1520 190 0 1 {name=l28 sig_type=std_logic lab=vcp}
T {1 uA for vcp; no cascode,
so vcp does not wait for vcn} 1630 270 0 0 0.2 0.2 {}
N 1520 50 1520 110 {lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=PC3
l=7u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 -500 1520 -530 {lab=avdd}
N 1520 -530 1520 -560 {lab=avdd}
C {lab_pin.sym} 1520 -560 0 1 {name=l31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1480 -500 0 0 {name=l32 sig_type=std_logic lab=vcp}
N 1520 -470 1520 -100 {lab=vcp}
N 1520 -100 1520 50 {lab=vcp}
C {lab_pin.sym} 1520 -100 0 1 {name=l33 sig_type=std_logic lab=vcp}
T {weak diode: vcp leaves 0.35 V over MP5} 1630 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=PR1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 -500 2020 -530 {lab=avdd}
N 2020 -530 2020 -560 {lab=avdd}
C {lab_pin.sym} 2020 -560 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l35 sig_type=std_logic lab=vbp}
N 2020 -470 2020 -390 {lab=pr1}
N 2020 -390 2020 -310 {lab=pr1}
C {lab_pin.sym} 2020 -390 0 1 {name=l36 sig_type=std_logic lab=pr1}
T {1 uA for vrn} 2130 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -280 0 0 {name=PR2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -280 0 0 {name=l37 sig_type=std_logic lab=vcp}
N 2020 -280 2100 -280 {lab=avdd}
C {lab_pin.sym} 2100 -280 0 1 {name=l38 sig_type=std_logic lab=avdd}
N 2020 -250 2020 -100 {lab=vrn}
N 2020 -100 2020 270 {lab=vrn}
C {lab_pin.sym} 2020 -100 0 1 {name=l39 sig_type=std_logic lab=vrn}
T {cascode} 2130 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=NR3
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 300 0 0 {name=l40 sig_type=std_logic lab=vrn}
N 2020 300 2020 330 {lab=vss}
N 2020 330 2020 360 {lab=vss}
C {lab_pin.sym} 2020 360 0 1 {name=l41 sig_type=std_logic lab=vss}
T {Vov 0.45 V: the N pair hands over near 1.0 V} 2130 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=NR1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 300 0 0 {name=l42 sig_type=std_logic lab=ibias}
N 2520 300 2520 330 {lab=vss}
N 2520 330 2520 360 {lab=vss}
C {lab_pin.sym} 2520 360 0 1 {name=l43 sig_type=std_logic lab=vss}
N 2520 110 2520 190 {lab=nr1}
N 2520 190 2520 270 {lab=nr1}
C {lab_pin.sym} 2520 190 0 1 {name=l44 sig_type=std_logic lab=nr1}
T {1 uA for vrp} 2630 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 80 0 0 {name=NR2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 80 0 0 {name=l45 sig_type=std_logic lab=vcn}
N 2520 80 2600 80 {lab=vss}
C {lab_pin.sym} 2600 80 0 1 {name=l46 sig_type=std_logic lab=vss}
T {cascode} 2630 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -500 0 0 {name=PR3
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2520 -500 2520 -530 {lab=avdd}
N 2520 -530 2520 -560 {lab=avdd}
C {lab_pin.sym} 2520 -560 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2480 -500 0 0 {name=l48 sig_type=std_logic lab=vrp}
N 2520 -470 2520 -100 {lab=vrp}
N 2520 -100 2520 50 {lab=vrp}
C {lab_pin.sym} 2520 -100 0 1 {name=l49 sig_type=std_logic lab=vrp}
T {Vov 0.45 V: the P pair hands over near avdd - 1.1 V} 2630 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -500 0 0 {name=PA1
l=2u
w=3u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 3070 -500 3070 -530 {lab=avdd}
N 3070 -530 3070 -560 {lab=avdd}
C {lab_pin.sym} 3070 -560 0 1 {name=l50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3030 -500 0 0 {name=l51 sig_type=std_logic lab=vbp}
N 3070 -470 3070 -390 {lab=pa1}
N 3070 -390 3070 -310 {lab=pa1}
C {lab_pin.sym} 3070 -390 0 1 {name=l52 sig_type=std_logic lab=pa1}
T {2 uA for the NMOS class AB stack} 3180 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3050 -280 0 0 {name=PA2
l=1u
w=6u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3030 -280 0 0 {name=l53 sig_type=std_logic lab=vcp}
N 3070 -280 3150 -280 {lab=avdd}
C {lab_pin.sym} 3150 -280 0 1 {name=l54 sig_type=std_logic lab=avdd}
N 3070 -250 3070 -100 {lab=vabn}
N 3070 -100 3070 50 {lab=vabn}
C {lab_pin.sym} 3070 -100 0 1 {name=l55 sig_type=std_logic lab=vabn}
T {cascode} 3180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 80 0 0 {name=NA2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3030 80 0 0 {name=l56 sig_type=std_logic lab=vabn}
N 3070 80 3150 80 {lab=vss}
C {lab_pin.sym} 3150 80 0 1 {name=l57 sig_type=std_logic lab=vss}
T {replica of MNAB at 1/6} 3180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 300 0 0 {name=NA1
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3030 300 0 0 {name=l58 sig_type=std_logic lab=abn}
N 3070 300 3070 330 {lab=vss}
N 3070 330 3070 360 {lab=vss}
C {lab_pin.sym} 3070 360 0 1 {name=l59 sig_type=std_logic lab=vss}
N 3070 110 3070 190 {lab=abn}
N 3070 190 3070 270 {lab=abn}
C {lab_pin.sym} 3070 190 0 1 {name=l60 sig_type=std_logic lab=abn}
T {replica of MNO at 1/30: Iq 60 uA} 3180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 300 0 0 {name=NA3
l=2u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3530 300 0 0 {name=l61 sig_type=std_logic lab=ibias}
N 3570 300 3570 330 {lab=vss}
N 3570 330 3570 360 {lab=vss}
C {lab_pin.sym} 3570 360 0 1 {name=l62 sig_type=std_logic lab=vss}
N 3570 110 3570 190 {lab=na3}
N 3570 190 3570 270 {lab=na3}
C {lab_pin.sym} 3570 190 0 1 {name=l63 sig_type=std_logic lab=na3}
T {2 uA for the PMOS class AB stack} 3680 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 80 0 0 {name=NA4
l=1u
w=4u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3530 80 0 0 {name=l64 sig_type=std_logic lab=vcn}
N 3570 80 3650 80 {lab=vss}
C {lab_pin.sym} 3650 80 0 1 {name=l65 sig_type=std_logic lab=vss}
T {cascode} 3680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 -280 0 0 {name=PA4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3530 -280 0 0 {name=l66 sig_type=std_logic lab=vabp}
N 3570 -280 3650 -280 {lab=avdd}
C {lab_pin.sym} 3650 -280 0 1 {name=l67 sig_type=std_logic lab=avdd}
N 3570 -250 3570 -100 {lab=vabp}
N 3570 -100 3570 50 {lab=vabp}
C {lab_pin.sym} 3570 -100 0 1 {name=l68 sig_type=std_logic lab=vabp}
T {replica of MPAB at 1/5} 3680 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 -500 0 0 {name=PA3
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3570 -500 3570 -530 {lab=avdd}
N 3570 -530 3570 -560 {lab=avdd}
C {lab_pin.sym} 3570 -560 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3530 -500 0 0 {name=l70 sig_type=std_logic lab=abp}
N 3570 -470 3570 -390 {lab=abp}
N 3570 -390 3570 -310 {lab=abp}
C {lab_pin.sym} 3570 -390 0 1 {name=l71 sig_type=std_logic lab=abp}
T {replica of MPO at 1/40: Iq 60 uA} 3680 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 -500 0 0 {name=PQ1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4070 -500 4070 -530 {lab=avdd}
N 4070 -530 4070 -560 {lab=avdd}
C {lab_pin.sym} 4070 -560 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4030 -500 0 0 {name=l73 sig_type=std_logic lab=vbp}
N 4070 -470 4070 -390 {lab=pq1}
N 4070 -390 4070 -310 {lab=pq1}
C {lab_pin.sym} 4070 -390 0 1 {name=l74 sig_type=std_logic lab=pq1}
T {1 uA for the gn reset level} 4180 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4050 -280 0 0 {name=PQ2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4030 -280 0 0 {name=l75 sig_type=std_logic lab=vcp}
N 4070 -280 4150 -280 {lab=avdd}
C {lab_pin.sym} 4150 -280 0 1 {name=l76 sig_type=std_logic lab=avdd}
N 4070 -250 4070 -100 {lab=vqn}
N 4070 -100 4070 270 {lab=vqn}
C {lab_pin.sym} 4070 -100 0 1 {name=l77 sig_type=std_logic lab=vqn}
T {cascode} 4180 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4050 300 0 0 {name=NQ3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4030 300 0 0 {name=l78 sig_type=std_logic lab=vqn}
N 4070 300 4070 330 {lab=vss}
N 4070 330 4070 360 {lab=vss}
C {lab_pin.sym} 4070 360 0 1 {name=l79 sig_type=std_logic lab=vss}
T {replica of MNO at 1/80; apart from the AB stack so a reset cannot drag vabn} 4180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 300 0 0 {name=NQ1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4680 300 0 0 {name=l80 sig_type=std_logic lab=ibias}
N 4720 300 4720 330 {lab=vss}
N 4720 330 4720 360 {lab=vss}
C {lab_pin.sym} 4720 360 0 1 {name=l81 sig_type=std_logic lab=vss}
N 4720 110 4720 190 {lab=nq1}
N 4720 190 4720 270 {lab=nq1}
C {lab_pin.sym} 4720 190 0 1 {name=l82 sig_type=std_logic lab=nq1}
T {1 uA for the gp reset level} 4830 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 80 0 0 {name=NQ2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4680 80 0 0 {name=l83 sig_type=std_logic lab=vcn}
N 4720 80 4800 80 {lab=vss}
C {lab_pin.sym} 4800 80 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cascode} 4830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -500 0 0 {name=PQ3
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4720 -500 4720 -530 {lab=avdd}
N 4720 -530 4720 -560 {lab=avdd}
C {lab_pin.sym} 4720 -560 0 1 {name=l85 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4680 -500 0 0 {name=l86 sig_type=std_logic lab=vqp}
N 4720 -470 4720 -100 {lab=vqp}
N 4720 -100 4720 50 {lab=vqp}
C {lab_pin.sym} 4720 -100 0 1 {name=l87 sig_type=std_logic lab=vqp}
T {replica of MPO at 1/80; apart from the AB stack so a reset cannot drag vabp} 4830 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 300 0 0 {name=ND1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5330 300 0 0 {name=l88 sig_type=std_logic lab=ibias}
N 5370 300 5370 330 {lab=vss}
N 5370 330 5370 360 {lab=vss}
C {lab_pin.sym} 5370 360 0 1 {name=l89 sig_type=std_logic lab=vss}
N 5370 110 5370 190 {lab=nd1}
N 5370 190 5370 270 {lab=nd1}
C {lab_pin.sym} 5370 190 0 1 {name=l90 sig_type=std_logic lab=nd1}
T {1 uA into the DAC reference} 5480 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5350 80 0 0 {name=ND2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5370 50 5370 20 {lab=idac}
C {lab_pin.sym} 5370 20 0 1 {name=l91 sig_type=std_logic lab=idac}
C {lab_pin.sym} 5330 80 0 0 {name=l92 sig_type=std_logic lab=vcn}
N 5370 80 5450 80 {lab=vss}
C {lab_pin.sym} 5450 80 0 1 {name=l93 sig_type=std_logic lab=vss}
T {cascode} 5480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5850 300 0 0 {name=NK1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5830 300 0 0 {name=l94 sig_type=std_logic lab=ibias}
N 5870 300 5870 330 {lab=vss}
N 5870 330 5870 360 {lab=vss}
C {lab_pin.sym} 5870 360 0 1 {name=l95 sig_type=std_logic lab=vss}
T {ibias copy for bias_ok} 5980 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5850 -500 0 0 {name=PK1
l=90u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5870 -500 5870 -530 {lab=avdd}
N 5870 -530 5870 -560 {lab=avdd}
C {lab_pin.sym} 5870 -560 0 1 {name=l96 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5830 -500 0 0 {name=l97 sig_type=std_logic lab=vss}
N 5870 -470 5870 -100 {lab=ok_n}
N 5870 -100 5870 270 {lab=ok_n}
C {lab_pin.sym} 5870 -100 0 1 {name=l98 sig_type=std_logic lab=ok_n}
T {weak pull-up, about 0.5 uA: bias_ok above half of ibias} 5980 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -500 0 0 {name=PK2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 6420 -500 6420 -530 {lab=avdd}
N 6420 -530 6420 -560 {lab=avdd}
C {lab_pin.sym} 6420 -560 0 1 {name=l99 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 6380 -500 0 0 {name=l100 sig_type=std_logic lab=ok_n}
N 6420 -470 6420 -100 {lab=bias_ok}
N 6420 -100 6420 270 {lab=bias_ok}
C {lab_pin.sym} 6420 -100 0 1 {name=l101 sig_type=std_logic lab=bias_ok}
T {output inverter} 6530 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 300 0 0 {name=NK2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6380 300 0 0 {name=l102 sig_type=std_logic lab=ok_n}
N 6420 300 6420 330 {lab=vss}
N 6420 330 6420 360 {lab=vss}
C {lab_pin.sym} 6420 360 0 1 {name=l103 sig_type=std_logic lab=vss}
T {output inverter} 6530 270 0 0 0.2 0.2 {}
