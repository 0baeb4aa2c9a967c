v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_stage} -40 -720 0 0 0.4 0.4 {}
T {complementary input pairs with their tails} -40 -660 0 0 0.25 0.25 {}
T {1:3 current-switch mirrors} 960 -660 0 0 0.25 0.25 {}
C {iopin.sym} -40 -450 0 1 {name=p1 lab=avdd}
C {iopin.sym} -40 450 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 0 0 0 {name=p3 lab=in_p}
C {ipin.sym} 680 0 0 1 {name=p4 lab=in_n}
C {ipin.sym} 240 350 0 0 {name=p5 lab=vbn}
C {ipin.sym} 240 -370 0 0 {name=p6 lab=vbp}
C {ipin.sym} 680 230 0 0 {name=p7 lab=vrn}
C {ipin.sym} 680 -230 0 0 {name=p8 lab=vrp}
C {opin.sym} 520 130 0 0 {name=p9 lab=ntop_a}
C {opin.sym} 120 130 0 0 {name=p10 lab=ntop_b}
C {opin.sym} 520 -130 0 0 {name=p11 lab=nbot_a}
C {opin.sym} 120 -130 0 0 {name=p12 lab=nbot_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 230 0 0 {name=MN1
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 120 230 180 230 {lab=vss}
C {lab_pin.sym} 180 230 0 1 {name=l1 sig_type=std_logic lab=vss}
T {5 uA, 50 uS at Vov 0.2 V; 3 um long for matching} -40 170 0 0 0.2 0.2 {}
N 120 200 120 130 {lab=ntop_b}
N 120 260 120 290 {lab=cs_n}
N 80 230 40 230 {lab=in_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 230 0 1 {name=MN2
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 230 460 230 {lab=vss}
C {lab_pin.sym} 460 230 0 0 {name=l2 sig_type=std_logic lab=vss}
T {as MN1, its matched half} 380 170 0 0 0.2 0.2 {}
N 520 200 520 130 {lab=ntop_a}
N 520 260 520 290 {lab=cs_n}
N 560 230 600 230 {lab=in_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 350 0 0 {name=MNT
l=2u
w=2u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
N 320 350 380 350 {lab=vss}
C {lab_pin.sym} 380 350 0 1 {name=l3 sig_type=std_logic lab=vss}
T {ten units of the 1 uA bias device: 10 uA} 400 390 0 0 0.2 0.2 {}
N 320 320 320 290 {lab=cs_n}
N 320 380 320 450 {lab=vss}
N 280 350 240 350 {lab=vbn}
N 120 290 320 290 {lab=cs_n}
N 320 290 520 290 {lab=cs_n}
N 520 290 760 290 {lab=cs_n}
N 760 290 860 290 {lab=cs_n}
C {lab_pin.sym} 860 290 0 1 {name=l4 sig_type=std_logic lab=cs_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -230 0 0 {name=MP1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 -230 180 -230 {lab=avdd}
C {lab_pin.sym} 180 -230 0 1 {name=l5 sig_type=std_logic lab=avdd}
T {5 uA, 50 uS like MN1; twice as wide for the hole mobility} -40 -190 0 0 0.2 0.2 {}
N 120 -200 120 -130 {lab=nbot_b}
N 120 -260 120 -290 {lab=cs_p}
N 80 -230 40 -230 {lab=in_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -230 0 1 {name=MP2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -230 460 -230 {lab=avdd}
C {lab_pin.sym} 460 -230 0 0 {name=l6 sig_type=std_logic lab=avdd}
T {as MP1, its matched half} 380 -180 0 0 0.2 0.2 {}
N 520 -200 520 -130 {lab=nbot_a}
N 520 -260 520 -290 {lab=cs_p}
N 560 -230 600 -230 {lab=in_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -370 0 0 {name=MPT
l=2u
w=3u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
N 320 -370 380 -370 {lab=avdd}
C {lab_pin.sym} 380 -370 0 1 {name=l7 sig_type=std_logic lab=avdd}
T {ten units of the 1 uA bias device: 10 uA} 400 -420 0 0 0.2 0.2 {}
N 320 -340 320 -290 {lab=cs_p}
N 320 -400 320 -450 {lab=avdd}
N 280 -370 240 -370 {lab=vbp}
N 120 -290 320 -290 {lab=cs_p}
N 320 -290 520 -290 {lab=cs_p}
N 520 -290 760 -290 {lab=cs_p}
N 760 -290 860 -290 {lab=cs_p}
C {lab_pin.sym} 860 -290 0 1 {name=l8 sig_type=std_logic lab=cs_p}
N 40 -230 40 0 {lab=in_p}
N 40 0 40 230 {lab=in_p}
N -40 0 40 0 {lab=in_p}
N 600 -230 600 0 {lab=in_n}
N 600 0 600 230 {lab=in_n}
N 600 0 680 0 {lab=in_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 230 0 0 {name=MRN
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 760 230 820 230 {lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l9 sig_type=std_logic lab=vss}
T {as the N pair, so it takes the tail at cm = vrn} 700 170 0 0 0.2 0.2 {}
N 760 200 760 150 {lab=dpm}
C {lab_pin.sym} 760 150 0 1 {name=l10 sig_type=std_logic lab=dpm}
N 760 260 760 290 {lab=cs_n}
N 720 230 680 230 {lab=vrn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -370 0 1 {name=MPM1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -370 960 -370 {lab=avdd}
C {lab_pin.sym} 960 -370 0 0 {name=l11 sig_type=std_logic lab=avdd}
T {MPM1: mirror input, one unit} 860 -220 0 0 0.2 0.2 {}
N 1020 -340 1020 -310 {lab=dpm}
N 1020 -310 1020 -250 {lab=dpm}
C {lab_pin.sym} 1020 -250 0 0 {name=l12 sig_type=std_logic lab=dpm}
N 1020 -400 1020 -450 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -370 0 0 {name=MPM3
l=2u
w=4u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
N 1200 -370 1260 -370 {lab=avdd}
C {lab_pin.sym} 1260 -370 0 1 {name=l13 sig_type=std_logic lab=avdd}
T {MPM3: three units, 30 uA more
into cs_p: gmP doubles
when the N pair is off} 1100 -220 0 0 0.2 0.2 {}
N 1200 -340 1200 -250 {lab=cs_p}
C {lab_pin.sym} 1200 -250 0 1 {name=l14 sig_type=std_logic lab=cs_p}
N 1200 -400 1200 -450 {lab=avdd}
N 1060 -370 1100 -370 {lab=dpm}
N 1100 -370 1160 -370 {lab=dpm}
N 1100 -370 1100 -310 {lab=dpm}
N 1100 -310 1020 -310 {lab=dpm}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -230 0 0 {name=MRP
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 760 -230 820 -230 {lab=avdd}
C {lab_pin.sym} 820 -230 0 1 {name=l15 sig_type=std_logic lab=avdd}
T {as the P pair, so it takes the tail at cm = vrp} 700 -180 0 0 0.2 0.2 {}
N 760 -200 760 -150 {lab=dnm}
C {lab_pin.sym} 760 -150 0 1 {name=l16 sig_type=std_logic lab=dnm}
N 760 -260 760 -290 {lab=cs_p}
N 720 -230 680 -230 {lab=vrp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 370 0 1 {name=MNM1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 370 960 370 {lab=vss}
C {lab_pin.sym} 960 370 0 0 {name=l17 sig_type=std_logic lab=vss}
T {MNM1: mirror input, one unit} 860 190 0 0 0.2 0.2 {}
N 1020 340 1020 310 {lab=dnm}
N 1020 310 1020 250 {lab=dnm}
C {lab_pin.sym} 1020 250 0 0 {name=l18 sig_type=std_logic lab=dnm}
N 1020 400 1020 450 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 370 0 0 {name=MNM3
l=2u
w=3u
ng=1
m=3
model=sg13_hv_nmos
spiceprefix=X
}
N 1200 370 1260 370 {lab=vss}
C {lab_pin.sym} 1260 370 0 1 {name=l19 sig_type=std_logic lab=vss}
T {MNM3: three units, 30 uA more
into cs_n: gmN doubles
when the P pair is off} 1100 160 0 0 0.2 0.2 {}
N 1200 340 1200 250 {lab=cs_n}
C {lab_pin.sym} 1200 250 0 1 {name=l20 sig_type=std_logic lab=cs_n}
N 1200 400 1200 450 {lab=vss}
N 1060 370 1100 370 {lab=dnm}
N 1100 370 1160 370 {lab=dnm}
N 1100 370 1100 310 {lab=dnm}
N 1100 310 1020 310 {lab=dnm}
N -40 -450 320 -450 {lab=avdd}
N 320 -450 1020 -450 {lab=avdd}
N 1020 -450 1200 -450 {lab=avdd}
N -40 450 320 450 {lab=vss}
N 320 450 1020 450 {lab=vss}
N 1020 450 1200 450 {lab=vss}
