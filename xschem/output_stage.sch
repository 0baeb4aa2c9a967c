v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage} -300 -860 0 0 0.4 0.4 {}
C {iopin.sym} 1000 -700 0 0 {name=p1 lab=avdd}
C {iopin.sym} 1000 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -600 0 0 {name=p3 lab=gp}
C {ipin.sym} 100 -200 0 0 {name=p4 lab=gn}
C {opin.sym} 1000 -400 0 0 {name=p5 lab=out}
C {ipin.sym} -260 -760 0 0 {name=p6 lab=cal}
C {ipin.sym} -260 -720 0 0 {name=p7 lab=cal_n}
C {ipin.sym} -260 -680 0 0 {name=p8 lab=rst}
C {ipin.sym} -260 -640 0 0 {name=p9 lab=rst_n}
C {ipin.sym} 200 -720 3 0 {name=p10 lab=vqp}
C {ipin.sym} 200 -80 1 0 {name=p11 lab=vqn}
N 500 -700 1000 -700 {lab=avdd}
N 500 -100 1000 -100 {lab=vss}
T {output devices} 660 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MPO
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 -700 620 -630 {lab=avdd}
N 620 -630 620 -600 {lab=avdd}
T {L 1u gives 0.71 V of Vsg at fast and 60 uA,
room for the top mirror and its cascode;
W 80u sources 135 uA into 10 kOhm within
150 mV of avdd at slow} 660 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MNO
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -200 620 -170 {lab=vss}
N 620 -170 620 -100 {lab=vss}
T {gm 0.73 mS at 60 uA, and 0.63 V of Vgs at
fast for the folding source and its cascode} 660 -240 0 0 0.2 0.2 {}
N 620 -570 620 -400 {lab=out}
N 620 -400 620 -230 {lab=out}
N 620 -400 900 -400 {lab=out}
N 900 -400 1000 -400 {lab=out}
C {devices/capa.sym} 900 -370 0 0 {name=Cw1
m=1
value=50f
lvs_ignore=open}
C {lab_pin.sym} 900 -340 0 1 {name=l1 sig_type=std_logic lab=vss}
T {wire load, estimated} 920 -380 0 0 0.2 0.2 {}
N 100 -600 160 -600 {lab=gp}
N 160 -600 200 -600 {lab=gp}
N 200 -600 240 -600 {lab=gp}
N 240 -600 400 -600 {lab=gp}
N 400 -600 580 -600 {lab=gp}
N 100 -200 160 -200 {lab=gn}
N 160 -200 200 -200 {lab=gn}
N 200 -200 240 -200 {lab=gn}
N 240 -200 400 -200 {lab=gn}
N 400 -200 580 -200 {lab=gn}
T {Miller capacitors and their switches} 300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -530 0 0 {name=CM1
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
N 400 -600 400 -560 {lab=gp}
N 400 -500 400 -470 {lab=mc1}
T {9.6 pF each, so the phase margin keeps 50 deg
at ff, -40 C; ugf = gm1 / (2 pi 19 pF), 0.8 MHz at tt} 440 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -440 0 0 {name=SM1P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -440 0 1 {name=SM1N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 360 -470 440 -470 {lab=mc1}
N 360 -410 440 -410 {lab=out}
N 400 -410 400 -400 {lab=out}
N 400 -400 620 -400 {lab=out}
C {lab_pin.sym} 360 -440 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 440 -440 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -440 0 0 {name=l4 sig_type=std_logic lab=cal}
C {lab_pin.sym} 480 -440 0 1 {name=l5 sig_type=std_logic lab=cal_n}
T {Ron near 3 kOhm, a little over 1/gm of the
output devices, puts the zero in the left half
plane and gains about 2 deg of margin} 500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -230 2 0 {name=CM2
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
N 400 -260 400 -300 {lab=mc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -330 0 0 {name=SM2P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -330 0 1 {name=SM2N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 360 -360 440 -360 {lab=out}
N 360 -300 440 -300 {lab=mc2}
N 400 -360 400 -400 {lab=out}
C {lab_pin.sym} 360 -330 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 440 -330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -330 0 0 {name=l8 sig_type=std_logic lab=cal}
C {lab_pin.sym} 480 -330 0 1 {name=l9 sig_type=std_logic lab=cal_n}
T {same as SM1P and SM1N} 500 -340 0 0 0.2 0.2 {}
T {reset of gp} -60 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -660 0 0 {name=SRPP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -660 0 1 {name=SRPN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 160 -690 240 -690 {lab=vqp}
N 200 -690 200 -720 {lab=vqp}
N 160 -630 240 -630 {lab=gp}
N 200 -630 200 -600 {lab=gp}
C {lab_pin.sym} 160 -660 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 -660 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -660 0 0 {name=l12 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 280 -660 0 1 {name=l13 sig_type=std_logic lab=rst}
T {small, so little charge is left on gp when
they open; 5 kOhm settles gp well within
the 1 us reset cycle} -260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -570 0 0 {name=SRPPD
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -570 0 1 {name=SRPND
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 160 -540 200 -540 {lab=gp}
N 240 -540 200 -540 {lab=gp}
N 200 -540 200 -600 {lab=gp}
C {lab_pin.sym} 160 -570 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -570 0 0 {name=l16 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 -570 0 1 {name=l17 sig_type=std_logic lab=rst_n}
T {half-size dummies on the opposite phase
take back the switches' channel charge} -260 -540 0 0 0.2 0.2 {}
T {reset of gn} -60 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -140 0 0 {name=SRNP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -140 0 1 {name=SRNN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 160 -170 240 -170 {lab=gn}
N 200 -170 200 -200 {lab=gn}
N 160 -110 240 -110 {lab=vqn}
N 200 -110 200 -80 {lab=vqn}
C {lab_pin.sym} 160 -140 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 -140 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -140 0 0 {name=l20 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 280 -140 0 1 {name=l21 sig_type=std_logic lab=rst}
T {same as the reset of gp} -260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -230 0 0 {name=SRNPD
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -230 0 1 {name=SRNND
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 160 -260 240 -260 {lab=gn}
N 200 -260 200 -200 {lab=gn}
C {lab_pin.sym} 160 -230 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 240 -230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -230 0 0 {name=l24 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 -230 0 1 {name=l25 sig_type=std_logic lab=rst_n}
T {dummies as for gp} -260 -240 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -485 0 0 {name=l40 sig_type=std_logic lab=mc1}
C {lab_wire.sym} 400 -280 0 0 {name=l41 sig_type=std_logic lab=mc2}
