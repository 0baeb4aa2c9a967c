v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing_stage} -240 -1040 0 0 0.4 0.4 {}
C {iopin.sym} 200 -900 0 1 {name=p1 lab=avdd}
C {iopin.sym} 200 -300 0 1 {name=p2 lab=vss}
C {ipin.sym} 260 -780 0 0 {name=p3 lab=ntop_a}
C {ipin.sym} 1140 -780 0 1 {name=p4 lab=ntop_b}
C {ipin.sym} 260 -420 0 0 {name=p5 lab=nbot_a}
C {ipin.sym} 1140 -420 0 1 {name=p6 lab=nbot_b}
C {opin.sym} 1240 -660 0 0 {name=p7 lab=gp}
C {opin.sym} 1240 -540 0 0 {name=p8 lab=gn}
C {ipin.sym} 720 -460 1 0 {name=p9 lab=ifold}
C {ipin.sym} 560 -480 0 0 {name=p10 lab=vcn}
C {ipin.sym} 560 -720 0 0 {name=p11 lab=vcp}
C {ipin.sym} 200 -600 0 0 {name=p12 lab=vabp}
C {ipin.sym} 580 -600 0 1 {name=p13 lab=vabn}

T {top mirror} -240 -880 0 0 0.3 0.3 {}
N 200 -900 1180 -900 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -840 0 1 {name=MP5
l=4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -840 0 0 {name=MP6
l=4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 380 -900 380 -870 {lab=avdd}
N 380 -870 380 -840 {lab=avdd}
N 1020 -900 1020 -870 {lab=avdd}
N 1020 -870 1020 -840 {lab=avdd}
N 420 -840 980 -840 {lab=gmir}
T {L 4u puts its mismatch at 0.6 mV at the input;
W 100u keeps Vdsat near 0.2 V at 30 uA and
50 uA at the upper rail} 1110 -880 0 0 0.2 0.2 {}
T {same as MP6} 130 -880 0 0 0.2 0.2 {}

T {cascodes} -240 -760 0 0 0.3 0.3 {}
N 380 -810 380 -780 {lab=ntop_a}
N 380 -780 380 -750 {lab=ntop_a}
N 260 -780 380 -780 {lab=ntop_a}
N 1020 -810 1020 -780 {lab=ntop_b}
N 1020 -780 1020 -750 {lab=ntop_b}
N 1020 -780 1140 -780 {lab=ntop_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -720 0 1 {name=MP7
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -720 0 0 {name=MP8
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 -720 980 -720 {lab=vcp}
N 560 -720 420 -720 {lab=vcp}
C {lab_pin.sym} 380 -720 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 -720 0 1 {name=l2 sig_type=std_logic lab=avdd}
T {W 80u for a Vdsat of 0.15 V, so that MP6 and
MP8 fit under the output PMOS's Vsg at fast} 1110 -760 0 0 0.2 0.2 {}
T {same as MP8} 130 -760 0 0 0.2 0.2 {}

T {floating source} -240 -640 0 0 0.3 0.3 {}
N 380 -690 380 -660 {lab=gmir}
N 380 -660 380 -630 {lab=gmir}
N 460 -840 460 -660 {lab=gmir}
C {lab_wire.sym} 460 -760 0 0 {name=l20 sig_type=std_logic lab=gmir}
N 380 -660 460 -660 {lab=gmir}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -600 0 0 {name=M25
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -600 0 1 {name=M26
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -630 480 -630 {lab=gmir}
N 280 -570 480 -570 {lab=fcs}
C {lab_wire.sym} 330 -570 0 0 {name=l21 sig_type=std_logic lab=fcs}
N 200 -600 240 -600 {lab=vabp}
N 520 -600 580 -600 {lab=vabn}
C {lab_pin.sym} 280 -600 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 480 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 2u keeps it near 2 uA, so M26
stays on down to the 8 uA left in this
branch at the lower rail} -40 -560 0 0 0.2 0.2 {}

T {class-AB control} 1260 -700 0 0 0.3 0.3 {}
N 1020 -690 1020 -660 {lab=gp}
N 1020 -660 1020 -630 {lab=gp}
N 1020 -660 1240 -660 {lab=gp}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MPAB
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -600 0 1 {name=MNAB
l=1u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 -630 1120 -630 {lab=gp}
N 920 -570 1120 -570 {lab=gn}
C {lab_pin.sym} 880 -600 0 0 {name=l5 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 1160 -600 0 1 {name=l6 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 920 -600 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1120 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
T {five and six times the bias network's
replicas, so the pair carries about
24 uA between gp and gn} 1260 -620 0 0 0.2 0.2 {}

T {cascodes} -240 -500 0 0 0.3 0.3 {}
N 380 -570 380 -540 {lab=fcs}
N 380 -540 380 -510 {lab=fcs}
N 1020 -570 1020 -540 {lab=gn}
N 1020 -540 1020 -510 {lab=gn}
N 1020 -540 1240 -540 {lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 0 1 {name=MN11
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -480 0 0 {name=MN12
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 -480 980 -480 {lab=vcn}
N 560 -480 420 -480 {lab=vcn}
C {lab_pin.sym} 380 -480 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -480 0 1 {name=l10 sig_type=std_logic lab=vss}
T {W 40u for a Vdsat of 0.15 V, so that MN10 and
MN12 fit under the output NMOS's Vgs at fast} 1110 -500 0 0 0.2 0.2 {}
T {same as MN12} 130 -500 0 0 0.2 0.2 {}

T {folding sources} -240 -380 0 0 0.3 0.3 {}
N 380 -450 380 -420 {lab=nbot_a}
N 380 -420 380 -390 {lab=nbot_a}
N 260 -420 380 -420 {lab=nbot_a}
N 1020 -450 1020 -420 {lab=nbot_b}
N 1020 -420 1020 -390 {lab=nbot_b}
N 1020 -420 1140 -420 {lab=nbot_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -360 0 1 {name=MN9
l=8u
w=160u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -360 0 0 {name=MNF
l=8u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -360 0 0 {name=MN10
l=8u
w=160u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 -360 420 -400 {lab=ifold}
N 980 -360 980 -400 {lab=ifold}
N 680 -360 680 -400 {lab=ifold}
N 420 -400 680 -400 {lab=ifold}
N 680 -400 720 -400 {lab=ifold}
N 720 -400 980 -400 {lab=ifold}
N 720 -390 720 -400 {lab=ifold}
N 720 -400 720 -460 {lab=ifold}
N 380 -360 380 -330 {lab=vss}
N 380 -330 380 -300 {lab=vss}
N 720 -360 720 -330 {lab=vss}
N 720 -330 720 -300 {lab=vss}
N 1020 -360 1020 -330 {lab=vss}
N 1020 -330 1020 -300 {lab=vss}
N 200 -300 1180 -300 {lab=vss}
T {L 8u puts its mismatch at 0.9 mV at the input;
W 160u keeps Vdsat at 0.19 V at fast, 30 uA} 1110 -380 0 0 0.2 0.2 {}
T {one tenth of MN9,
fed 3 uA} 760 -330 0 0 0.2 0.2 {}
T {same as MN10} 130 -380 0 0 0.2 0.2 {}
