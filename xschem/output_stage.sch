v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage} -40 -900 0 0 0.4 0.4 {}
T {reset of gp} 200 -740 0 0 0.3 0.3 {}
T {small, so little charge is left
on gp when they open; 5 kOhm
settles gp well within the 1 us
reset cycle} 700 -615 0 0 0.2 0.2 {}
T {half-size dummies on the opposite
phase take back the switches'
channel charge} 700 -475 0 0 0.2 0.2 {}
T {reset of gn} 200 200 0 0 0.3 0.3 {}
T {dummies as for gp} 700 -80 0 0 0.2 0.2 {}
T {same as the reset of gp} 700 60 0 0 0.2 0.2 {}
T {Miller branches} 880 -740 0 0 0.3 0.3 {}
T {9.6 pF each; ugf = gm1 / (2 pi 19 pF)} 1060 -510 0 0 0.2 0.2 {}
T {6.0 kOhm (5.3 at bcs, -40 C) with Ron
puts a zero near the output pole, for a
least margin of 68 deg at ff, -40 C. On
the switch side, so gp keeps its load} 1060 -455 0 0 0.2 0.2 {}
T {as RZ1} 1060 -130 0 0 0.2 0.2 {}
T {Ron 0.7 to 3 kOhm, in series
with RZ1} 600 -360 0 0 0.2 0.2 {}
T {same as SM1P and SM1N} 600 -200 0 0 0.2 0.2 {}
T {output devices} 1420 -740 0 0 0.3 0.3 {}
T {L 1u gives 0.71 V of Vsg at fast
and 60 uA, room for the top
mirror and its cascode; W 80u
sources 135 uA into 10 kOhm
within 150 mV of avdd at slow} 1500 -580 0 0 0.2 0.2 {}
T {gm 0.73 mS at 60 uA, and 0.63 V
of Vgs at fast for the folding
source and its cascode} 1500 -25 0 0 0.2 0.2 {}
T {wire load, estimated} 1780 -215 0 0 0.2 0.2 {}
C {iopin.sym} 0 -780 0 1 {name=p1 lab=avdd}
C {iopin.sym} 0 260 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=gp}
C {ipin.sym} 0 0 0 0 {name=p4 lab=gn}
C {opin.sym} 1900 -260 0 0 {name=p5 lab=out}
C {ipin.sym} 0 -340 0 0 {name=p6 lab=cal}
C {ipin.sym} 0 -300 0 0 {name=p7 lab=cal_n}
C {ipin.sym} 0 -220 0 0 {name=p8 lab=rst}
C {ipin.sym} 0 -180 0 0 {name=p9 lab=rst_n}
C {ipin.sym} 0 -660 0 0 {name=p10 lab=vqp}
C {ipin.sym} 0 140 0 0 {name=p11 lab=vqn}
C {lab_pin.sym} 480 -590 0 0 {name=l1 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 180 -590 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 -450 0 0 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 180 -450 0 0 {name=l4 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 180 70 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 -70 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} 180 -70 0 0 {name=l8 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1160 -330 0 0 {name=l9 sig_type=std_logic lab=cal}
C {lab_pin.sym} 860 -330 0 0 {name=l10 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 1160 -190 0 0 {name=l11 sig_type=std_logic lab=cal}
C {lab_pin.sym} 860 -190 0 0 {name=l12 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 640 -590 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 640 -450 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 640 70 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 640 -70 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1320 -330 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1320 -190 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 340 -590 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -450 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -190 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1180 -380 0 0 {name=l25 sig_type=std_logic lab=mc1}
C {lab_wire.sym} 1180 -140 0 0 {name=l26 sig_type=std_logic lab=mc2}
C {lab_wire.sym} 1020 -440 0 1 {name=l27 sig_type=std_logic lab=mz1}
C {lab_wire.sym} 1020 -80 0 1 {name=l28 sig_type=std_logic lab=mz2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -520 0 0 {name=MPO
l=1u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MNO
l=0.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/capa.sym} 1720 -200 0 0 {name=Cw1
m=1
value=50f
lvs_ignore=open}
C {sg13g2_pr/cap_cmim.sym} 1020 -480 0 1 {name=CM1
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1020 -410 0 1 {name=RZ1
w=1e-6
l=23e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1020 -110 2 0 {name=RZ2
w=1e-6
l=23e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -330 0 0 {name=SM1P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -330 0 0 {name=SM1N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1020 -40 2 0 {name=CM2
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -190 0 0 {name=SM2P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -190 0 0 {name=SM2N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -590 0 0 {name=SRPP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -590 0 0 {name=SRPN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -450 0 0 {name=SRPPD
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -450 0 0 {name=SRPND
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 70 0 0 {name=SRNP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 70 0 0 {name=SRNN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -70 0 0 {name=SRNPD
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -70 0 0 {name=SRNND
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 -590 480 -590 {lab=rst_n}
N 220 -590 180 -590 {lab=rst}
N 520 -450 480 -450 {lab=rst}
N 220 -450 180 -450 {lab=rst_n}
N 520 70 480 70 {lab=rst_n}
N 220 70 180 70 {lab=rst}
N 520 -70 480 -70 {lab=rst}
N 220 -70 180 -70 {lab=rst_n}
N 1200 -330 1160 -330 {lab=cal}
N 900 -330 860 -330 {lab=cal_n}
N 1200 -190 1160 -190 {lab=cal}
N 900 -190 860 -190 {lab=cal_n}
N 560 -590 640 -590 {lab=avdd}
N 560 -450 640 -450 {lab=avdd}
N 560 70 640 70 {lab=avdd}
N 560 -70 640 -70 {lab=avdd}
N 1240 -330 1320 -330 {lab=avdd}
N 1240 -190 1320 -190 {lab=avdd}
N 260 -590 340 -590 {lab=vss}
N 260 -450 340 -450 {lab=vss}
N 260 70 340 70 {lab=vss}
N 260 -70 340 -70 {lab=vss}
N 940 -330 1020 -330 {lab=vss}
N 940 -190 1020 -190 {lab=vss}
N 0 -780 1400 -780 {lab=avdd}
N 1400 -780 1400 -550 {lab=avdd}
N 1400 -520 1400 -550 {lab=avdd}
N 0 260 1400 260 {lab=vss}
N 1400 260 1720 260 {lab=vss}
N 1400 30 1400 260 {lab=vss}
N 1400 0 1400 30 {lab=vss}
N 1720 -170 1720 260 {lab=vss}
N 0 -520 260 -520 {lab=gp}
N 260 -520 410 -520 {lab=gp}
N 410 -520 560 -520 {lab=gp}
N 560 -520 1020 -520 {lab=gp}
N 1020 -520 1360 -520 {lab=gp}
N 0 0 260 0 {lab=gn}
N 260 0 410 0 {lab=gn}
N 410 0 560 0 {lab=gn}
N 560 0 1020 0 {lab=gn}
N 1020 0 1360 0 {lab=gn}
N 1400 -490 1400 -260 {lab=out}
N 1400 -260 1400 -30 {lab=out}
N 940 -260 1240 -260 {lab=out}
N 1240 -260 1400 -260 {lab=out}
N 1400 -260 1720 -260 {lab=out}
N 1720 -260 1900 -260 {lab=out}
N 1720 -230 1720 -260 {lab=out}
N 0 -660 260 -660 {lab=vqp}
N 260 -660 560 -660 {lab=vqp}
N 260 -620 260 -660 {lab=vqp}
N 560 -620 560 -660 {lab=vqp}
N 260 -560 260 -520 {lab=gp}
N 560 -560 560 -520 {lab=gp}
N 260 -480 260 -520 {lab=gp}
N 560 -480 560 -520 {lab=gp}
N 260 -420 260 -390 {lab=gp}
N 260 -390 410 -390 {lab=gp}
N 410 -390 560 -390 {lab=gp}
N 560 -390 560 -420 {lab=gp}
N 410 -390 410 -520 {lab=gp}
N 0 140 260 140 {lab=vqn}
N 260 140 560 140 {lab=vqn}
N 260 100 260 140 {lab=vqn}
N 560 100 560 140 {lab=vqn}
N 260 40 260 0 {lab=gn}
N 560 40 560 0 {lab=gn}
N 260 -40 260 0 {lab=gn}
N 560 -40 560 0 {lab=gn}
N 260 -100 260 -130 {lab=gn}
N 260 -130 410 -130 {lab=gn}
N 410 -130 560 -130 {lab=gn}
N 560 -130 560 -100 {lab=gn}
N 410 -130 410 0 {lab=gn}
N 1020 -510 1020 -520 {lab=gp}
N 1020 -450 1020 -440 {lab=mz1}
N 940 -360 940 -380 {lab=mc1}
N 940 -380 1020 -380 {lab=mc1}
N 1020 -380 1180 -380 {lab=mc1}
N 1180 -380 1240 -380 {lab=mc1}
N 1240 -380 1240 -360 {lab=mc1}
N 940 -300 940 -260 {lab=out}
N 1240 -300 1240 -260 {lab=out}
N 940 -220 940 -260 {lab=out}
N 1240 -220 1240 -260 {lab=out}
N 940 -160 940 -140 {lab=mc2}
N 940 -140 1020 -140 {lab=mc2}
N 1020 -140 1180 -140 {lab=mc2}
N 1180 -140 1240 -140 {lab=mc2}
N 1240 -140 1240 -160 {lab=mc2}
N 1020 -70 1020 -80 {lab=mz2}
N 1020 -10 1020 0 {lab=gn}
