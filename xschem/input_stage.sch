v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_stage} -580 -640 0 0 0.4 0.4 {}
C {iopin.sym} -560 -440 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=in_p}
C {ipin.sym} -560 -320 0 0 {name=p4 lab=in_n}
C {ipin.sym} -560 -280 0 0 {name=p5 lab=vbn}
C {ipin.sym} -560 -240 0 0 {name=p6 lab=vbp}
C {ipin.sym} -560 -200 0 0 {name=p7 lab=vrn}
C {ipin.sym} -560 -160 0 0 {name=p8 lab=vrp}
C {opin.sym} -560 -120 0 0 {name=p9 lab=ntop_a}
C {opin.sym} -560 -80 0 0 {name=p10 lab=ntop_b}
C {opin.sym} -560 -40 0 0 {name=p11 lab=nbot_a}
C {opin.sym} -560 0 0 0 {name=p12 lab=nbot_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 70 20 40 {lab=ntop_b}
C {lab_pin.sym} 20 40 0 1 {name=l1 sig_type=std_logic lab=ntop_b}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=in_p}
N 20 130 20 160 {lab=cs_n}
N 20 100 100 100 {lab=vss}
C {lab_pin.sym} 100 100 0 1 {name=l3 sig_type=std_logic lab=vss}
T {50 uS at 5 uA, Vov 0.2 V; long for matching} 130 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 70 520 40 {lab=ntop_a}
C {lab_pin.sym} 520 40 0 1 {name=l4 sig_type=std_logic lab=ntop_a}
C {lab_pin.sym} 480 100 0 0 {name=l5 sig_type=std_logic lab=in_n}
N 520 130 520 160 {lab=cs_n}
N 520 100 600 100 {lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {same as MN1} 630 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 320 0 0 {name=MNT
l=2u
w=2u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
N 270 290 270 160 {lab=cs_n}
C {lab_pin.sym} 230 320 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 270 320 270 350 {lab=vss}
N 270 350 270 380 {lab=vss}
C {lab_pin.sym} 270 380 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA tail, ten bias units} 380 290 0 0 0.2 0.2 {}
N 20 160 270 160 {lab=cs_n}
N 270 160 520 160 {lab=cs_n}
N 520 160 1020 160 {lab=cs_n}
C {lab_pin.sym} 20 160 0 0 {name=l9 sig_type=std_logic lab=cs_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MP1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -210 20 -180 {lab=nbot_b}
C {lab_pin.sym} 20 -180 0 1 {name=l10 sig_type=std_logic lab=nbot_b}
C {lab_pin.sym} -20 -240 0 0 {name=l11 sig_type=std_logic lab=in_p}
N 20 -270 20 -300 {lab=cs_p}
N 20 -240 100 -240 {lab=avdd}
C {lab_pin.sym} 100 -240 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {50 uS at 5 uA} 130 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=MP2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -210 520 -180 {lab=nbot_a}
C {lab_pin.sym} 520 -180 0 1 {name=l13 sig_type=std_logic lab=nbot_a}
C {lab_pin.sym} 480 -240 0 0 {name=l14 sig_type=std_logic lab=in_n}
N 520 -270 520 -300 {lab=cs_p}
N 520 -240 600 -240 {lab=avdd}
C {lab_pin.sym} 600 -240 0 1 {name=l15 sig_type=std_logic lab=avdd}
T {same as MP1} 630 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -460 0 0 {name=MPT
l=2u
w=3u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
N 270 -430 270 -300 {lab=cs_p}
C {lab_pin.sym} 230 -460 0 0 {name=l16 sig_type=std_logic lab=vbp}
N 270 -460 270 -490 {lab=avdd}
N 270 -490 270 -520 {lab=avdd}
C {lab_pin.sym} 270 -520 0 1 {name=l17 sig_type=std_logic lab=avdd}
T {10 uA tail, ten bias units} 380 -490 0 0 0.2 0.2 {}
N 20 -300 270 -300 {lab=cs_p}
N 270 -300 520 -300 {lab=cs_p}
N 520 -300 1020 -300 {lab=cs_p}
C {lab_pin.sym} 20 -300 0 0 {name=l18 sig_type=std_logic lab=cs_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MRN
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 70 1020 40 {lab=dpm}
C {lab_pin.sym} 1020 40 0 1 {name=l19 sig_type=std_logic lab=dpm}
C {lab_pin.sym} 980 100 0 0 {name=l20 sig_type=std_logic lab=vrn}
N 1020 130 1020 160 {lab=cs_n}
N 1020 100 1100 100 {lab=vss}
C {lab_pin.sym} 1100 100 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as the N pair, so it takes the tail at cm = vrn} 1130 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -460 0 0 {name=MPM1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 -430 1520 -400 {lab=dpm}
C {lab_pin.sym} 1520 -400 0 1 {name=l22 sig_type=std_logic lab=dpm}
C {lab_pin.sym} 1480 -460 0 0 {name=l23 sig_type=std_logic lab=dpm}
N 1520 -460 1520 -490 {lab=avdd}
N 1520 -490 1520 -520 {lab=avdd}
C {lab_pin.sym} 1520 -520 0 1 {name=l24 sig_type=std_logic lab=avdd}
T {1:3 mirror input} 1630 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -460 0 0 {name=MPM3
l=2u
w=4u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 -430 2020 -400 {lab=cs_p}
C {lab_pin.sym} 2020 -400 0 1 {name=l25 sig_type=std_logic lab=cs_p}
C {lab_pin.sym} 1980 -460 0 0 {name=l26 sig_type=std_logic lab=dpm}
N 2020 -460 2020 -490 {lab=avdd}
N 2020 -490 2020 -520 {lab=avdd}
C {lab_pin.sym} 2020 -520 0 1 {name=l27 sig_type=std_logic lab=avdd}
T {1:3 mirror output, 30 uA into the P tail} 2130 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=MRP
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -210 1020 -180 {lab=dnm}
C {lab_pin.sym} 1020 -180 0 1 {name=l28 sig_type=std_logic lab=dnm}
C {lab_pin.sym} 980 -240 0 0 {name=l29 sig_type=std_logic lab=vrp}
N 1020 -270 1020 -300 {lab=cs_p}
N 1020 -240 1100 -240 {lab=avdd}
C {lab_pin.sym} 1100 -240 0 1 {name=l30 sig_type=std_logic lab=avdd}
T {as the P pair, so it takes the tail at cm = vrp} 1130 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 320 0 0 {name=MNM1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 290 1520 260 {lab=dnm}
C {lab_pin.sym} 1520 260 0 1 {name=l31 sig_type=std_logic lab=dnm}
C {lab_pin.sym} 1480 320 0 0 {name=l32 sig_type=std_logic lab=dnm}
N 1520 320 1520 350 {lab=vss}
N 1520 350 1520 380 {lab=vss}
C {lab_pin.sym} 1520 380 0 1 {name=l33 sig_type=std_logic lab=vss}
T {1:3 mirror input} 1630 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MNM3
l=2u
w=3u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 290 2020 260 {lab=cs_n}
C {lab_pin.sym} 2020 260 0 1 {name=l34 sig_type=std_logic lab=cs_n}
C {lab_pin.sym} 1980 320 0 0 {name=l35 sig_type=std_logic lab=dnm}
N 2020 320 2020 350 {lab=vss}
N 2020 350 2020 380 {lab=vss}
C {lab_pin.sym} 2020 380 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1:3 mirror output, 30 uA into the N tail} 2130 290 0 0 0.2 0.2 {}
