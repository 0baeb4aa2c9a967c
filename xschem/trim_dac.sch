v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac} -580 -500 0 0 0.4 0.4 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -220 0 0 {name=p3 lab=idac}
C {opin.sym} -560 -180 0 0 {name=p4 lab=nbot_a}
C {opin.sym} -560 -140 0 0 {name=p5 lab=nbot_b}
C {ipin.sym} -560 -100 0 0 {name=p6 lab=cal}
C {ipin.sym} -560 -60 0 0 {name=p7 lab=cal_n}
C {ipin.sym} -560 -20 0 0 {name=p8 lab=c6}
C {ipin.sym} -560 20 0 0 {name=p9 lab=c5}
C {ipin.sym} -560 60 0 0 {name=p10 lab=c4}
C {ipin.sym} -560 100 0 0 {name=p11 lab=c3}
C {ipin.sym} -560 140 0 0 {name=p12 lab=c2}
C {ipin.sym} -560 180 0 0 {name=p13 lab=c1}
C {ipin.sym} -560 220 0 0 {name=p14 lab=c0}
C {ipin.sym} -560 260 0 0 {name=p15 lab=c6_n}
C {ipin.sym} -560 300 0 0 {name=p16 lab=c5_n}
C {ipin.sym} -560 340 0 0 {name=p17 lab=c4_n}
C {ipin.sym} -560 380 0 0 {name=p18 lab=c3_n}
C {ipin.sym} -560 420 0 0 {name=p19 lab=c2_n}
C {ipin.sym} -560 460 0 0 {name=p20 lab=c1_n}
C {ipin.sym} -560 500 0 0 {name=p21 lab=c0_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=PREF
l=50u
w=1u
ng=1
m=80
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -300 20 -330 {lab=avdd}
N 20 -330 20 -360 {lab=avdd}
C {lab_pin.sym} 20 -360 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=idac}
N 20 -270 20 -240 {lab=idac}
C {lab_pin.sym} 20 -240 0 1 {name=l3 sig_type=std_logic lab=idac}
T {1 uA over 80 units: unit 12.5 nA} 130 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=PH1
l=50u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -300 520 -330 {lab=avdd}
N 520 -330 520 -360 {lab=avdd}
C {lab_pin.sym} 520 -360 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 480 -300 0 0 {name=l5 sig_type=std_logic lab=idac}
N 520 -270 520 -190 {lab=sh1}
N 520 -190 520 -110 {lab=sh1}
C {lab_pin.sym} 520 -190 0 1 {name=l6 sig_type=std_logic lab=sh1}
T {half unit: two units in series} 630 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -80 0 0 {name=PH2
l=50u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -80 0 0 {name=l7 sig_type=std_logic lab=idac}
N 520 -80 600 -80 {lab=avdd}
C {lab_pin.sym} 600 -80 0 1 {name=l8 sig_type=std_logic lab=avdd}
N 520 -50 520 80 {lab=sh}
N 520 80 520 110 {lab=sh}
N 520 80 1120 80 {lab=sh}
N 1120 80 1120 110 {lab=sh}
C {lab_pin.sym} 1120 80 0 1 {name=l9 sig_type=std_logic lab=sh}
T {half unit, upper} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 140 0 0 {name=PHA
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 140 0 0 {name=l10 sig_type=std_logic lab=cal_n}
N 520 140 600 140 {lab=avdd}
C {lab_pin.sym} 600 140 0 1 {name=l11 sig_type=std_logic lab=avdd}
N 520 170 520 200 {lab=nbot_a}
C {lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=nbot_a}
T {half unit to a while cal is high: threshold half a step low} 630 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 140 0 0 {name=PHB
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 140 0 0 {name=l13 sig_type=std_logic lab=cal}
N 1120 140 1200 140 {lab=avdd}
C {lab_pin.sym} 1200 140 0 1 {name=l14 sig_type=std_logic lab=avdd}
N 1120 170 1120 200 {lab=nbot_b}
C {lab_pin.sym} 1120 200 0 1 {name=l15 sig_type=std_logic lab=nbot_b}
T {half unit to b in run} 1230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=PU0
l=50u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 -300 1520 -330 {lab=avdd}
N 1520 -330 1520 -360 {lab=avdd}
C {lab_pin.sym} 1520 -360 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l17 sig_type=std_logic lab=idac}
N 1520 -270 1520 80 {lab=s0}
N 1520 80 1520 110 {lab=s0}
N 1520 80 1820 80 {lab=s0}
N 1820 80 1820 110 {lab=s0}
C {lab_pin.sym} 1820 80 0 1 {name=l18 sig_type=std_logic lab=s0}
T {unit: 50 um2 keeps 1 sigma near 1%} 1630 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 140 0 0 {name=PA0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 140 0 0 {name=l19 sig_type=std_logic lab=c0}
N 1520 140 1600 140 {lab=avdd}
C {lab_pin.sym} 1600 140 0 1 {name=l20 sig_type=std_logic lab=avdd}
N 1520 170 1520 200 {lab=nbot_a}
C {lab_pin.sym} 1520 200 0 1 {name=l21 sig_type=std_logic lab=nbot_a}
T {steering switch} 1630 110 0 0 0.2 0.2 {}
T {PA0 and PB0, 0.5/0.5: each steers the drain of a current source,
so its on-resistance hardly matters; the small gate keeps the charge
it throws at a summing node when it switches small} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 140 0 0 {name=PB0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 140 0 0 {name=l22 sig_type=std_logic lab=c0_n}
N 1820 140 1900 140 {lab=avdd}
C {lab_pin.sym} 1900 140 0 1 {name=l23 sig_type=std_logic lab=avdd}
N 1820 170 1820 200 {lab=nbot_b}
C {lab_pin.sym} 1820 200 0 1 {name=l24 sig_type=std_logic lab=nbot_b}
T {steering switch} 1930 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=PU1
l=50u
w=1u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
N 2120 -300 2120 -330 {lab=avdd}
N 2120 -330 2120 -360 {lab=avdd}
C {lab_pin.sym} 2120 -360 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l26 sig_type=std_logic lab=idac}
N 2120 -270 2120 80 {lab=s1}
N 2120 80 2120 110 {lab=s1}
N 2120 80 2420 80 {lab=s1}
N 2420 80 2420 110 {lab=s1}
C {lab_pin.sym} 2420 80 0 1 {name=l27 sig_type=std_logic lab=s1}
T {2 units} 2230 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 140 0 0 {name=PA1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PA0} 2230 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 140 0 0 {name=l28 sig_type=std_logic lab=c1}
N 2120 140 2200 140 {lab=avdd}
C {lab_pin.sym} 2200 140 0 1 {name=l29 sig_type=std_logic lab=avdd}
N 2120 170 2120 200 {lab=nbot_a}
C {lab_pin.sym} 2120 200 0 1 {name=l30 sig_type=std_logic lab=nbot_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 140 0 0 {name=PB1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PB0} 2530 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 140 0 0 {name=l31 sig_type=std_logic lab=c1_n}
N 2420 140 2500 140 {lab=avdd}
C {lab_pin.sym} 2500 140 0 1 {name=l32 sig_type=std_logic lab=avdd}
N 2420 170 2420 200 {lab=nbot_b}
C {lab_pin.sym} 2420 200 0 1 {name=l33 sig_type=std_logic lab=nbot_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -300 0 0 {name=PU2
l=50u
w=1u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
N 2720 -300 2720 -330 {lab=avdd}
N 2720 -330 2720 -360 {lab=avdd}
C {lab_pin.sym} 2720 -360 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2680 -300 0 0 {name=l35 sig_type=std_logic lab=idac}
N 2720 -270 2720 80 {lab=s2}
N 2720 80 2720 110 {lab=s2}
N 2720 80 3020 80 {lab=s2}
N 3020 80 3020 110 {lab=s2}
C {lab_pin.sym} 3020 80 0 1 {name=l36 sig_type=std_logic lab=s2}
T {4 units} 2830 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 140 0 0 {name=PA2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PA0} 2830 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 140 0 0 {name=l37 sig_type=std_logic lab=c2}
N 2720 140 2800 140 {lab=avdd}
C {lab_pin.sym} 2800 140 0 1 {name=l38 sig_type=std_logic lab=avdd}
N 2720 170 2720 200 {lab=nbot_a}
C {lab_pin.sym} 2720 200 0 1 {name=l39 sig_type=std_logic lab=nbot_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 140 0 0 {name=PB2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PB0} 3130 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 140 0 0 {name=l40 sig_type=std_logic lab=c2_n}
N 3020 140 3100 140 {lab=avdd}
C {lab_pin.sym} 3100 140 0 1 {name=l41 sig_type=std_logic lab=avdd}
N 3020 170 3020 200 {lab=nbot_b}
C {lab_pin.sym} 3020 200 0 1 {name=l42 sig_type=std_logic lab=nbot_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -300 0 0 {name=PU3
l=50u
w=1u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
N 3320 -300 3320 -330 {lab=avdd}
N 3320 -330 3320 -360 {lab=avdd}
C {lab_pin.sym} 3320 -360 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3280 -300 0 0 {name=l44 sig_type=std_logic lab=idac}
N 3320 -270 3320 80 {lab=s3}
N 3320 80 3320 110 {lab=s3}
N 3320 80 3620 80 {lab=s3}
N 3620 80 3620 110 {lab=s3}
C {lab_pin.sym} 3620 80 0 1 {name=l45 sig_type=std_logic lab=s3}
T {8 units} 3430 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 140 0 0 {name=PA3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PA0} 3430 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3280 140 0 0 {name=l46 sig_type=std_logic lab=c3}
N 3320 140 3400 140 {lab=avdd}
C {lab_pin.sym} 3400 140 0 1 {name=l47 sig_type=std_logic lab=avdd}
N 3320 170 3320 200 {lab=nbot_a}
C {lab_pin.sym} 3320 200 0 1 {name=l48 sig_type=std_logic lab=nbot_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 140 0 0 {name=PB3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PB0} 3730 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 140 0 0 {name=l49 sig_type=std_logic lab=c3_n}
N 3620 140 3700 140 {lab=avdd}
C {lab_pin.sym} 3700 140 0 1 {name=l50 sig_type=std_logic lab=avdd}
N 3620 170 3620 200 {lab=nbot_b}
C {lab_pin.sym} 3620 200 0 1 {name=l51 sig_type=std_logic lab=nbot_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -300 0 0 {name=PU4
l=50u
w=1u
ng=1
m=16
model=sg13_hv_pmos
spiceprefix=X
}
N 3920 -300 3920 -330 {lab=avdd}
N 3920 -330 3920 -360 {lab=avdd}
C {lab_pin.sym} 3920 -360 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3880 -300 0 0 {name=l53 sig_type=std_logic lab=idac}
N 3920 -270 3920 80 {lab=s4}
N 3920 80 3920 110 {lab=s4}
N 3920 80 4220 80 {lab=s4}
N 4220 80 4220 110 {lab=s4}
C {lab_pin.sym} 4220 80 0 1 {name=l54 sig_type=std_logic lab=s4}
T {16 units} 4030 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 140 0 0 {name=PA4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PA0} 4030 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 140 0 0 {name=l55 sig_type=std_logic lab=c4}
N 3920 140 4000 140 {lab=avdd}
C {lab_pin.sym} 4000 140 0 1 {name=l56 sig_type=std_logic lab=avdd}
N 3920 170 3920 200 {lab=nbot_a}
C {lab_pin.sym} 3920 200 0 1 {name=l57 sig_type=std_logic lab=nbot_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 140 0 0 {name=PB4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PB0} 4330 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4180 140 0 0 {name=l58 sig_type=std_logic lab=c4_n}
N 4220 140 4300 140 {lab=avdd}
C {lab_pin.sym} 4300 140 0 1 {name=l59 sig_type=std_logic lab=avdd}
N 4220 170 4220 200 {lab=nbot_b}
C {lab_pin.sym} 4220 200 0 1 {name=l60 sig_type=std_logic lab=nbot_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -300 0 0 {name=PU5
l=50u
w=1u
ng=1
m=32
model=sg13_hv_pmos
spiceprefix=X
}
N 4520 -300 4520 -330 {lab=avdd}
N 4520 -330 4520 -360 {lab=avdd}
C {lab_pin.sym} 4520 -360 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4480 -300 0 0 {name=l62 sig_type=std_logic lab=idac}
N 4520 -270 4520 80 {lab=s5}
N 4520 80 4520 110 {lab=s5}
N 4520 80 4820 80 {lab=s5}
N 4820 80 4820 110 {lab=s5}
C {lab_pin.sym} 4820 80 0 1 {name=l63 sig_type=std_logic lab=s5}
T {32 units} 4630 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 140 0 0 {name=PA5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PA0} 4630 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 140 0 0 {name=l64 sig_type=std_logic lab=c5}
N 4520 140 4600 140 {lab=avdd}
C {lab_pin.sym} 4600 140 0 1 {name=l65 sig_type=std_logic lab=avdd}
N 4520 170 4520 200 {lab=nbot_a}
C {lab_pin.sym} 4520 200 0 1 {name=l66 sig_type=std_logic lab=nbot_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 140 0 0 {name=PB5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PB0} 4930 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 140 0 0 {name=l67 sig_type=std_logic lab=c5_n}
N 4820 140 4900 140 {lab=avdd}
C {lab_pin.sym} 4900 140 0 1 {name=l68 sig_type=std_logic lab=avdd}
N 4820 170 4820 200 {lab=nbot_b}
C {lab_pin.sym} 4820 200 0 1 {name=l69 sig_type=std_logic lab=nbot_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -300 0 0 {name=PU6
l=50u
w=1u
ng=1
m=64
model=sg13_hv_pmos
spiceprefix=X
}
N 5120 -300 5120 -330 {lab=avdd}
N 5120 -330 5120 -360 {lab=avdd}
C {lab_pin.sym} 5120 -360 0 1 {name=l70 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 5080 -300 0 0 {name=l71 sig_type=std_logic lab=idac}
N 5120 -270 5120 80 {lab=s6}
N 5120 80 5120 110 {lab=s6}
N 5120 80 5420 80 {lab=s6}
N 5420 80 5420 110 {lab=s6}
C {lab_pin.sym} 5420 80 0 1 {name=l72 sig_type=std_logic lab=s6}
T {64 units} 5230 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 140 0 0 {name=PA6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PA0} 5230 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 5080 140 0 0 {name=l73 sig_type=std_logic lab=c6}
N 5120 140 5200 140 {lab=avdd}
C {lab_pin.sym} 5200 140 0 1 {name=l74 sig_type=std_logic lab=avdd}
N 5120 170 5120 200 {lab=nbot_a}
C {lab_pin.sym} 5120 200 0 1 {name=l75 sig_type=std_logic lab=nbot_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 140 0 0 {name=PB6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as PB0} 5530 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 5380 140 0 0 {name=l76 sig_type=std_logic lab=c6_n}
N 5420 140 5500 140 {lab=avdd}
C {lab_pin.sym} 5500 140 0 1 {name=l77 sig_type=std_logic lab=avdd}
N 5420 170 5420 200 {lab=nbot_b}
C {lab_pin.sym} 5420 200 0 1 {name=l78 sig_type=std_logic lab=nbot_b}
