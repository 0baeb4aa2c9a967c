v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_reference} -100 -460 0 0 0.4 0.4 {}
T {I_ref = (gmN + gmP) x dV into the reference units at vr, from replicas of the input pairs at a
tenth of their current, driven by dV = I_R x R around mid-supply; each unit then carries I_ref / 32.} -100 -380 0 0 0.2 0.2 {}
T {I_R source, 1 uA: a vbp unit's W/L
(3u/2u), four in series; it feeds mid,
so the divider carries only the
mismatch of source and sink} 290 70 0 0 0.2 0.2 {}
T {cascode, as PB2} 290 480 0 0 0.2 0.2 {}
T {R, 40 kOhm: dV = 40 mV gives a
step of 0.25 mV at typical, and
stays in the pairs' linear range} 290 730 0 0 0.2 0.2 {}
T {I_R sink, 1 uA, sets dV: the ibias
diode's W/L (2u/2u), four in series
so that it adds little to MB1's
mismatch} 290 930 0 0 0.2 0.2 {}
T {mid-supply divider: equal diodes,
bulks on their sources, so mid =
avdd / 2 as the input common
mode during calibration; 0.2 uA} 710 470 0 0 0.2 0.2 {}
T {mirror load, 2u x 50u in five:
gm/Id near 4 and 100 um2, so
its error stays under half
of the pair's} 940 70 0 0 0.2 0.2 {}
T {N pair: MN1's device (10u/3u,
ng=2) ten in series, a tenth of
its W/L at a tenth of its current,
so the same gm/Id; 300 um2 keeps
the offset near 0.6 mV} 690 840 0 0 0.2 0.2 {}
T {tail, 1 uA: a tenth of the input
N tail (the ibias diode's W/L,
four in series)} 1500 1205 0 0 0.2 0.2 {}
T {tail, 1 uA: a tenth of the input
P tail (a vbp unit's W/L, four
in series)} 730 1805 0 0 0.2 0.2 {}
T {P pair: MP1's device (20u/2u,
ng=2) ten in series; 400 um2
keeps the offset near 0.3 mV} 1240 2285 0 0 0.2 0.2 {}
T {mirror load, 3u x 120u in twelve:
gm/Id near 3 and 360 um2, so its
error stays under half of the pair's} 1240 2820 0 0 0.2 0.2 {}
T {sum mirror, 1:1, 1u x 40u in four:
0.6 % on the P half's 0.19 uA} 1850 2990 0 0 0.2 0.2 {}
T {senses the unit gates: 18 units'
current when vu is right} 430 3650 0 0 0.2 0.2 {}
T {5 units' worth from ibias: kick
ends near a third of the final
unit current} 40 4030 0 0 0.2 0.2 {}
T {pulls vr down while the units are
still off after ibias rises, and is
off in operation} 750 3960 0 0 0.2 0.2 {}
T {8 uA for the follower: pulls the
27 pF of unit gates up fast enough;
its size sets no ratio} 1190 3620 0 0 0.2 0.2 {}
T {cascode} 1250 3760 0 0 0.2 0.2 {}
T {follower, bulk on its source: drives
the unit gates, so the loop's
dominant pole sits at vr} 1160 3990 0 0 0.2 0.2 {}
T {3 pF at vr and 156 kOhm for a
zero: 65 deg of phase margin at
typical, 58 at fast} 1500 3700 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 140 0 1 {name=l1 sig_type=std_logic lab=ir1}
C {lab_pin.sym} 140 240 0 1 {name=l2 sig_type=std_logic lab=ir2}
C {lab_pin.sym} 140 340 0 1 {name=l3 sig_type=std_logic lab=ir3}
C {lab_pin.sym} 60 70 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 490 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 40 850 0 0 {name=l6 sig_type=std_logic lab=lo}
C {lab_pin.sym} 60 920 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 690 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 570 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1230 140 0 1 {name=l10 sig_type=std_logic lab=pla1}
C {lab_pin.sym} 1230 240 0 1 {name=l11 sig_type=std_logic lab=pla2}
C {lab_pin.sym} 1230 340 0 1 {name=l12 sig_type=std_logic lab=pla3}
C {lab_pin.sym} 1230 440 0 1 {name=l13 sig_type=std_logic lab=pla4}
C {lab_pin.sym} 1750 140 0 1 {name=l14 sig_type=std_logic lab=plb1}
C {lab_pin.sym} 1750 240 0 1 {name=l15 sig_type=std_logic lab=plb2}
C {lab_pin.sym} 1750 340 0 1 {name=l16 sig_type=std_logic lab=plb3}
C {lab_pin.sym} 1750 440 0 1 {name=l17 sig_type=std_logic lab=plb4}
C {lab_pin.sym} 1090 550 0 0 {name=l18 sig_type=std_logic lab=dna}
C {lab_pin.sym} 900 640 0 0 {name=l19 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1420 640 0 0 {name=l20 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1080 1010 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1010 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1010 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 1010 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 1115 0 1 {name=l25 sig_type=std_logic lab=csn}
C {lab_pin.sym} 1270 1185 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 1875 0 1 {name=l27 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 580 1975 0 1 {name=l28 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 580 2075 0 1 {name=l29 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 500 1805 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 2325 0 1 {name=l31 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 180 2425 0 1 {name=l32 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 180 2525 0 1 {name=l33 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 180 2625 0 1 {name=l34 sig_type=std_logic lab=pa4}
C {lab_pin.sym} 330 2460 0 0 {name=l35 sig_type=std_logic lab=pa5}
C {lab_pin.sym} 430 2325 0 1 {name=l36 sig_type=std_logic lab=pa6}
C {lab_pin.sym} 430 2425 0 1 {name=l37 sig_type=std_logic lab=pa7}
C {lab_pin.sym} 430 2525 0 1 {name=l38 sig_type=std_logic lab=pa8}
C {lab_pin.sym} 430 2625 0 1 {name=l39 sig_type=std_logic lab=pa9}
C {lab_pin.sym} 100 2255 0 0 {name=l40 sig_type=std_logic lab=lo}
C {lab_pin.sym} 740 2325 0 1 {name=l41 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 740 2425 0 1 {name=l42 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 740 2525 0 1 {name=l43 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 740 2625 0 1 {name=l44 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 890 2460 0 0 {name=l45 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 990 2325 0 1 {name=l46 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 990 2425 0 1 {name=l47 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 990 2525 0 1 {name=l48 sig_type=std_logic lab=pb8}
C {lab_pin.sym} 990 2625 0 1 {name=l49 sig_type=std_logic lab=pb9}
C {lab_pin.sym} 660 2255 0 0 {name=l50 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 2185 0 1 {name=l51 sig_type=std_logic lab=csp}
C {lab_pin.sym} 280 2705 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 530 2705 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 840 2705 0 1 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1090 2705 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 100 2870 0 0 {name=l56 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 490 2820 0 1 {name=l57 sig_type=std_logic lab=op}
C {lab_pin.sym} 1050 2820 0 1 {name=l58 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 1280 2940 0 0 {name=l59 sig_type=std_logic lab=op}
C {lab_pin.sym} 1760 2900 0 1 {name=l60 sig_type=std_logic lab=vr}
C {lab_pin.sym} 280 2860 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 2860 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 1735 0 0 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -40 3380 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 3670 0 0 {name=l65 sig_type=std_logic lab=vu}
C {lab_pin.sym} 200 3980 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 370 3825 0 0 {name=l67 sig_type=std_logic lab=kick}
C {lab_pin.sym} 640 3840 0 1 {name=l68 sig_type=std_logic lab=vr}
C {lab_pin.sym} 680 3910 0 1 {name=l69 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 3670 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 3770 0 0 {name=l71 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1200 3710 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {lab_wire.sym} 1280 3960 0 0 {name=l73 sig_type=std_logic lab=vr}
C {lab_pin.sym} -40 3580 0 0 {name=l74 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -40 4120 0 0 {name=l75 sig_type=std_logic lab=vss}
C {iopin.sym} -40 0 0 1 {name=p1 lab=avdd}
C {iopin.sym} -40 1535 0 1 {name=p2 lab=vss}
C {ipin.sym} -40 -200 0 0 {name=p3 lab=ibias}
C {ipin.sym} -40 -160 0 0 {name=p4 lab=vbp}
C {ipin.sym} -40 -120 0 0 {name=p5 lab=vcp}
C {opin.sym} 1180 3860 0 0 {name=p6 lab=vu}
C {iopin.sym} 1890 590 0 0 {name=p7 lab=vr}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 90 0 0 {name=PIR0
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 190 0 0 {name=PIR1
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 290 0 0 {name=PIR2
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 390 0 0 {name=PIR3
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 490 0 0 {name=PIRC
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 140 770 0 0 {name=RD
w=1e-6
l=152e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 940 0 0 {name=NIR0
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1020 0 0 {name=NIR1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1100 0 0 {name=NIR2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1180 0 0 {name=NIR3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 510 0 0 {name=PD1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 630 0 0 {name=PD2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 90 0 0 {name=PLA0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 190 0 0 {name=PLA1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 290 0 0 {name=PLA2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 390 0 0 {name=PLA3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 490 0 0 {name=PLA4
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 90 0 0 {name=PLB0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 190 0 0 {name=PLB1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 290 0 0 {name=PLB2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 390 0 0 {name=PLB3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 490 0 0 {name=PLB4
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 660 0 0 {name=NA0
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 740 0 0 {name=NA1
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 820 0 0 {name=NA2
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 900 0 0 {name=NA3
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 980 0 0 {name=NA4
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 660 0 0 {name=NA5
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 740 0 0 {name=NA6
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 820 0 0 {name=NA7
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 900 0 0 {name=NA8
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 980 0 0 {name=NA9
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 660 0 0 {name=NB0
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 740 0 0 {name=NB1
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 820 0 0 {name=NB2
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 900 0 0 {name=NB3
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 980 0 0 {name=NB4
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 660 0 0 {name=NB5
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 740 0 0 {name=NB6
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 820 0 0 {name=NB7
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 900 0 0 {name=NB8
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 980 0 0 {name=NB9
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 1205 0 0 {name=NT0
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 1285 0 0 {name=NT1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 1365 0 0 {name=NT2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 1445 0 0 {name=NT3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1825 0 0 {name=PT0
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1925 0 0 {name=PT1
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2025 0 0 {name=PT2
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2125 0 0 {name=PT3
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2275 0 0 {name=PA0
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2375 0 0 {name=PA1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2475 0 0 {name=PA2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2575 0 0 {name=PA3
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2675 0 0 {name=PA4
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 2275 0 0 {name=PA5
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 2375 0 0 {name=PA6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 2475 0 0 {name=PA7
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 2575 0 0 {name=PA8
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 410 2675 0 0 {name=PA9
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2275 0 0 {name=PB0
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2375 0 0 {name=PB1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2475 0 0 {name=PB2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2575 0 0 {name=PB3
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2675 0 0 {name=PB4
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 2275 0 0 {name=PB5
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 2375 0 0 {name=PB6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 2475 0 0 {name=PB7
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 2575 0 0 {name=PB8
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 970 2675 0 0 {name=PB9
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2890 0 0 {name=NLA0
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2970 0 0 {name=NLA1
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3050 0 0 {name=NLA2
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3130 0 0 {name=NLA3
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3210 0 0 {name=NLA4
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 3290 0 0 {name=NLA5
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 2890 0 0 {name=NLA6
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 2970 0 0 {name=NLA7
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 3050 0 0 {name=NLA8
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 3130 0 0 {name=NLA9
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 3210 0 0 {name=NLA10
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 410 3290 0 0 {name=NLA11
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2890 0 0 {name=NLB0
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2970 0 0 {name=NLB1
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3050 0 0 {name=NLB2
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3130 0 0 {name=NLB3
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3210 0 0 {name=NLB4
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3290 0 0 {name=NLB5
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 2890 0 0 {name=NLB6
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 2970 0 0 {name=NLB7
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 3050 0 0 {name=NLB8
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 3130 0 0 {name=NLB9
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 3210 0 0 {name=NLB10
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 3290 0 0 {name=NLB11
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3010 0 0 {name=NS10
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3090 0 0 {name=NS11
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3170 0 0 {name=NS12
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3250 0 0 {name=NS13
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3010 0 0 {name=NS20
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3090 0 0 {name=NS21
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3170 0 0 {name=NS22
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3250 0 0 {name=NS23
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3670 0 0 {name=PF
l=2u
w=3u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3770 0 0 {name=PFC
l=1u
w=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 3960 0 1 {name=MF
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1440 3800 0 1 {name=CR
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1440 3930 0 0 {name=RZ
w=0.5e-6
l=300e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3670 0 0 {name=PKS
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3980 0 0 {name=NKS
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 3910 0 0 {name=PK
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 140 420 140 460 {}
N 140 970 140 990 {}
N 140 1050 140 1070 {}
N 140 1130 140 1150 {}
N 980 690 980 710 {}
N 980 770 980 790 {}
N 980 850 980 870 {}
N 980 930 980 950 {}
N 980 1010 980 1030 {}
N 980 1030 1130 1030 {}
N 1130 1030 1130 610 {}
N 1130 610 1230 610 {}
N 1230 610 1230 630 {}
N 1230 690 1230 710 {}
N 1230 770 1230 790 {}
N 1230 850 1230 870 {}
N 1230 930 1230 950 {}
N 1500 690 1500 710 {}
N 1500 770 1500 790 {}
N 1500 850 1500 870 {}
N 1500 930 1500 950 {}
N 1500 1010 1500 1030 {}
N 1500 1030 1650 1030 {}
N 1650 1030 1650 610 {}
N 1650 610 1750 610 {}
N 1750 610 1750 630 {}
N 1750 690 1750 710 {}
N 1750 770 1750 790 {}
N 1750 850 1750 870 {}
N 1750 930 1750 950 {}
N 1350 1235 1350 1255 {}
N 1350 1315 1350 1335 {}
N 1350 1395 1350 1415 {}
N 180 2920 180 2940 {}
N 180 3000 180 3020 {}
N 180 3080 180 3100 {}
N 180 3160 180 3180 {}
N 180 3240 180 3260 {}
N 180 3320 180 3340 {}
N 180 3340 330 3340 {}
N 330 3340 330 2840 {}
N 330 2840 430 2840 {}
N 430 2840 430 2860 {}
N 430 2920 430 2940 {}
N 430 3000 430 3020 {}
N 430 3080 430 3100 {}
N 430 3160 430 3180 {}
N 430 3240 430 3260 {}
N 740 2920 740 2940 {}
N 740 3000 740 3020 {}
N 740 3080 740 3100 {}
N 740 3160 740 3180 {}
N 740 3240 740 3260 {}
N 740 3320 740 3340 {}
N 740 3340 890 3340 {}
N 890 3340 890 2840 {}
N 890 2840 990 2840 {}
N 990 2840 990 2860 {}
N 990 2920 990 2940 {}
N 990 3000 990 3020 {}
N 990 3080 990 3100 {}
N 990 3160 990 3180 {}
N 990 3240 990 3260 {}
N 1400 3040 1400 3060 {}
N 1400 3120 1400 3140 {}
N 1400 3200 1400 3220 {}
N 1700 3040 1700 3060 {}
N 1700 3120 1700 3140 {}
N 1700 3200 1700 3220 {}
N 1100 3700 1100 3740 {}
N 1440 3830 1440 3900 {}
N 100 90 60 90 {lab=vbp}
N 140 90 240 90 {lab=avdd}
N 140 120 140 140 {lab=ir1}
N 140 140 140 160 {lab=ir1}
N 100 190 60 190 {lab=vbp}
N 140 190 240 190 {lab=avdd}
N 140 220 140 240 {lab=ir2}
N 140 240 140 260 {lab=ir2}
N 100 290 60 290 {lab=vbp}
N 140 290 240 290 {lab=avdd}
N 140 320 140 340 {lab=ir3}
N 140 340 140 360 {lab=ir3}
N 100 390 60 390 {lab=vbp}
N 140 390 240 390 {lab=avdd}
N 60 70 60 90 {lab=vbp}
N 60 90 60 190 {lab=vbp}
N 60 190 60 290 {lab=vbp}
N 60 290 60 390 {lab=vbp}
N 240 90 240 190 {lab=avdd}
N 240 190 240 290 {lab=avdd}
N 240 290 240 390 {lab=avdd}
N 140 60 140 0 {lab=avdd}
N 240 90 240 0 {lab=avdd}
N 100 490 60 490 {lab=vcp}
N 140 490 240 490 {lab=avdd}
N 240 490 240 390 {lab=avdd}
N 140 520 140 570 {lab=mid}
N 140 570 140 740 {lab=mid}
N 140 800 140 850 {lab=lo}
N 40 850 140 850 {lab=lo}
N 100 940 60 940 {lab=ibias}
N 140 940 240 940 {lab=vss}
N 100 1020 60 1020 {lab=ibias}
N 140 1020 240 1020 {lab=vss}
N 100 1100 60 1100 {lab=ibias}
N 140 1100 240 1100 {lab=vss}
N 100 1180 60 1180 {lab=ibias}
N 140 1180 240 1180 {lab=vss}
N 60 920 60 940 {lab=ibias}
N 60 940 60 1020 {lab=ibias}
N 60 1020 60 1100 {lab=ibias}
N 60 1100 60 1180 {lab=ibias}
N 240 940 240 1020 {lab=vss}
N 240 1020 240 1100 {lab=vss}
N 240 1100 240 1180 {lab=vss}
N 140 850 140 910 {lab=lo}
N 580 480 580 0 {lab=avdd}
N 580 510 580 480 {lab=avdd}
N 540 510 540 555 {lab=mid}
N 540 555 580 555 {lab=mid}
N 580 540 580 555 {lab=mid}
N 580 555 580 570 {lab=mid}
N 580 570 580 600 {lab=mid}
N 580 630 580 600 {lab=mid}
N 540 630 540 675 {lab=vss}
N 540 675 580 675 {lab=vss}
N 580 660 580 675 {lab=vss}
N 580 675 580 690 {lab=vss}
N 580 690 620 690 {lab=vss}
N 140 570 580 570 {lab=mid}
N 580 570 740 570 {lab=mid}
N 1190 90 1150 90 {lab=dna}
N 1230 90 1330 90 {lab=avdd}
N 1230 120 1230 140 {lab=pla1}
N 1230 140 1230 160 {lab=pla1}
N 1190 190 1150 190 {lab=dna}
N 1230 190 1330 190 {lab=avdd}
N 1230 220 1230 240 {lab=pla2}
N 1230 240 1230 260 {lab=pla2}
N 1190 290 1150 290 {lab=dna}
N 1230 290 1330 290 {lab=avdd}
N 1230 320 1230 340 {lab=pla3}
N 1230 340 1230 360 {lab=pla3}
N 1190 390 1150 390 {lab=dna}
N 1230 390 1330 390 {lab=avdd}
N 1230 420 1230 440 {lab=pla4}
N 1230 440 1230 460 {lab=pla4}
N 1190 490 1150 490 {lab=dna}
N 1230 490 1330 490 {lab=avdd}
N 1150 70 1150 90 {lab=dna}
N 1150 90 1150 190 {lab=dna}
N 1150 190 1150 290 {lab=dna}
N 1150 290 1150 390 {lab=dna}
N 1150 390 1150 490 {lab=dna}
N 1330 90 1330 190 {lab=avdd}
N 1330 190 1330 290 {lab=avdd}
N 1330 290 1330 390 {lab=avdd}
N 1330 390 1330 490 {lab=avdd}
N 1710 90 1670 90 {lab=dna}
N 1750 90 1850 90 {lab=avdd}
N 1750 120 1750 140 {lab=plb1}
N 1750 140 1750 160 {lab=plb1}
N 1710 190 1670 190 {lab=dna}
N 1750 190 1850 190 {lab=avdd}
N 1750 220 1750 240 {lab=plb2}
N 1750 240 1750 260 {lab=plb2}
N 1710 290 1670 290 {lab=dna}
N 1750 290 1850 290 {lab=avdd}
N 1750 320 1750 340 {lab=plb3}
N 1750 340 1750 360 {lab=plb3}
N 1710 390 1670 390 {lab=dna}
N 1750 390 1850 390 {lab=avdd}
N 1750 420 1750 440 {lab=plb4}
N 1750 440 1750 460 {lab=plb4}
N 1710 490 1670 490 {lab=dna}
N 1750 490 1850 490 {lab=avdd}
N 1670 70 1670 90 {lab=dna}
N 1670 90 1670 190 {lab=dna}
N 1670 190 1670 290 {lab=dna}
N 1670 290 1670 390 {lab=dna}
N 1670 390 1670 490 {lab=dna}
N 1850 90 1850 190 {lab=avdd}
N 1850 190 1850 290 {lab=avdd}
N 1850 290 1850 390 {lab=avdd}
N 1850 390 1850 490 {lab=avdd}
N 1230 60 1230 0 {lab=avdd}
N 1330 90 1330 0 {lab=avdd}
N 1750 60 1750 0 {lab=avdd}
N 1850 90 1850 0 {lab=avdd}
N 1230 520 1230 550 {lab=dna}
N 1150 70 1150 90 {lab=dna}
N 1150 90 1150 190 {lab=dna}
N 1150 190 1150 290 {lab=dna}
N 1150 290 1150 390 {lab=dna}
N 1150 390 1150 490 {lab=dna}
N 1150 490 1150 550 {lab=dna}
N 1150 550 1230 550 {lab=dna}
N 1230 550 1670 550 {lab=dna}
N 1670 70 1670 90 {lab=dna}
N 1670 90 1670 190 {lab=dna}
N 1670 190 1670 290 {lab=dna}
N 1670 290 1670 390 {lab=dna}
N 1670 390 1670 490 {lab=dna}
N 1670 490 1670 550 {lab=dna}
N 1090 550 1150 550 {lab=dna}
N 940 660 900 660 {lab=lo}
N 980 660 1080 660 {lab=vss}
N 940 740 900 740 {lab=lo}
N 980 740 1080 740 {lab=vss}
N 940 820 900 820 {lab=lo}
N 980 820 1080 820 {lab=vss}
N 940 900 900 900 {lab=lo}
N 980 900 1080 900 {lab=vss}
N 940 980 900 980 {lab=lo}
N 980 980 1080 980 {lab=vss}
N 1190 660 1150 660 {lab=lo}
N 1230 660 1330 660 {lab=vss}
N 1190 740 1150 740 {lab=lo}
N 1230 740 1330 740 {lab=vss}
N 1190 820 1150 820 {lab=lo}
N 1230 820 1330 820 {lab=vss}
N 1190 900 1150 900 {lab=lo}
N 1230 900 1330 900 {lab=vss}
N 1190 980 1150 980 {lab=lo}
N 1230 980 1330 980 {lab=vss}
N 900 640 900 660 {lab=lo}
N 900 660 900 740 {lab=lo}
N 900 740 900 820 {lab=lo}
N 900 820 900 900 {lab=lo}
N 900 900 900 980 {lab=lo}
N 900 980 900 1055 {lab=lo}
N 1080 660 1080 740 {lab=vss}
N 1080 740 1080 820 {lab=vss}
N 1080 820 1080 900 {lab=vss}
N 1080 900 1080 980 {lab=vss}
N 1150 660 1150 740 {lab=lo}
N 1150 740 1150 820 {lab=lo}
N 1150 820 1150 900 {lab=lo}
N 1150 900 1150 980 {lab=lo}
N 1150 980 1150 1055 {lab=lo}
N 1330 660 1330 740 {lab=vss}
N 1330 740 1330 820 {lab=vss}
N 1330 820 1330 900 {lab=vss}
N 1330 900 1330 980 {lab=vss}
N 900 1055 1150 1055 {lab=lo}
N 1460 660 1420 660 {lab=mid}
N 1500 660 1600 660 {lab=vss}
N 1460 740 1420 740 {lab=mid}
N 1500 740 1600 740 {lab=vss}
N 1460 820 1420 820 {lab=mid}
N 1500 820 1600 820 {lab=vss}
N 1460 900 1420 900 {lab=mid}
N 1500 900 1600 900 {lab=vss}
N 1460 980 1420 980 {lab=mid}
N 1500 980 1600 980 {lab=vss}
N 1710 660 1670 660 {lab=mid}
N 1750 660 1850 660 {lab=vss}
N 1710 740 1670 740 {lab=mid}
N 1750 740 1850 740 {lab=vss}
N 1710 820 1670 820 {lab=mid}
N 1750 820 1850 820 {lab=vss}
N 1710 900 1670 900 {lab=mid}
N 1750 900 1850 900 {lab=vss}
N 1710 980 1670 980 {lab=mid}
N 1750 980 1850 980 {lab=vss}
N 1420 640 1420 660 {lab=mid}
N 1420 660 1420 740 {lab=mid}
N 1420 740 1420 820 {lab=mid}
N 1420 820 1420 900 {lab=mid}
N 1420 900 1420 980 {lab=mid}
N 1420 980 1420 1055 {lab=mid}
N 1600 660 1600 740 {lab=vss}
N 1600 740 1600 820 {lab=vss}
N 1600 820 1600 900 {lab=vss}
N 1600 900 1600 980 {lab=vss}
N 1670 660 1670 740 {lab=mid}
N 1670 740 1670 820 {lab=mid}
N 1670 820 1670 900 {lab=mid}
N 1670 900 1670 980 {lab=mid}
N 1670 980 1670 1055 {lab=mid}
N 1850 660 1850 740 {lab=vss}
N 1850 740 1850 820 {lab=vss}
N 1850 820 1850 900 {lab=vss}
N 1850 900 1850 980 {lab=vss}
N 1420 1055 1670 1055 {lab=mid}
N 1230 550 1230 590 {lab=dna}
N 1230 590 980 590 {lab=dna}
N 980 590 980 630 {lab=dna}
N 1750 520 1750 590 {lab=vr}
N 1750 590 1500 590 {lab=vr}
N 1500 590 1500 630 {lab=vr}
N 1750 590 1890 590 {lab=vr}
N 1080 980 1080 1010 {lab=vss}
N 1330 980 1330 1010 {lab=vss}
N 1600 980 1600 1010 {lab=vss}
N 1850 980 1850 1010 {lab=vss}
N 1230 1010 1230 1115 {lab=csn}
N 1230 1115 1350 1115 {lab=csn}
N 1350 1115 1750 1115 {lab=csn}
N 1750 1115 1750 1010 {lab=csn}
N 1750 1115 1810 1115 {lab=csn}
N 1310 1205 1270 1205 {lab=ibias}
N 1350 1205 1450 1205 {lab=vss}
N 1310 1285 1270 1285 {lab=ibias}
N 1350 1285 1450 1285 {lab=vss}
N 1310 1365 1270 1365 {lab=ibias}
N 1350 1365 1450 1365 {lab=vss}
N 1310 1445 1270 1445 {lab=ibias}
N 1350 1445 1450 1445 {lab=vss}
N 1270 1185 1270 1205 {lab=ibias}
N 1270 1205 1270 1285 {lab=ibias}
N 1270 1285 1270 1365 {lab=ibias}
N 1270 1365 1270 1445 {lab=ibias}
N 1450 1205 1450 1285 {lab=vss}
N 1450 1285 1450 1365 {lab=vss}
N 1450 1365 1450 1445 {lab=vss}
N 1350 1115 1350 1175 {lab=csn}
N 1350 1475 1350 1535 {lab=vss}
N 1450 1445 1450 1535 {lab=vss}
N 140 1210 140 1535 {lab=vss}
N 240 1180 240 1535 {lab=vss}
N -40 0 140 0 {lab=avdd}
N 140 0 240 0 {lab=avdd}
N 240 0 580 0 {lab=avdd}
N 580 0 1230 0 {lab=avdd}
N 1230 0 1330 0 {lab=avdd}
N 1330 0 1750 0 {lab=avdd}
N 1750 0 1850 0 {lab=avdd}
N 1850 0 2030 0 {lab=avdd}
N -40 1535 140 1535 {lab=vss}
N 140 1535 240 1535 {lab=vss}
N 240 1535 1350 1535 {lab=vss}
N 1350 1535 1450 1535 {lab=vss}
N 1450 1535 2030 1535 {lab=vss}
N 540 1825 500 1825 {lab=vbp}
N 580 1825 680 1825 {lab=avdd}
N 580 1855 580 1875 {lab=pt1}
N 580 1875 580 1895 {lab=pt1}
N 540 1925 500 1925 {lab=vbp}
N 580 1925 680 1925 {lab=avdd}
N 580 1955 580 1975 {lab=pt2}
N 580 1975 580 1995 {lab=pt2}
N 540 2025 500 2025 {lab=vbp}
N 580 2025 680 2025 {lab=avdd}
N 580 2055 580 2075 {lab=pt3}
N 580 2075 580 2095 {lab=pt3}
N 540 2125 500 2125 {lab=vbp}
N 580 2125 680 2125 {lab=avdd}
N 500 1805 500 1825 {lab=vbp}
N 500 1825 500 1925 {lab=vbp}
N 500 1925 500 2025 {lab=vbp}
N 500 2025 500 2125 {lab=vbp}
N 680 1825 680 1925 {lab=avdd}
N 680 1925 680 2025 {lab=avdd}
N 680 2025 680 2125 {lab=avdd}
N 580 1795 580 1735 {lab=avdd}
N 680 1825 680 1735 {lab=avdd}
N 140 2275 100 2275 {lab=lo}
N 180 2275 280 2275 {lab=avdd}
N 180 2305 180 2325 {lab=pa1}
N 180 2325 180 2345 {lab=pa1}
N 140 2375 100 2375 {lab=lo}
N 180 2375 280 2375 {lab=avdd}
N 180 2405 180 2425 {lab=pa2}
N 180 2425 180 2445 {lab=pa2}
N 140 2475 100 2475 {lab=lo}
N 180 2475 280 2475 {lab=avdd}
N 180 2505 180 2525 {lab=pa3}
N 180 2525 180 2545 {lab=pa3}
N 140 2575 100 2575 {lab=lo}
N 180 2575 280 2575 {lab=avdd}
N 180 2605 180 2625 {lab=pa4}
N 180 2625 180 2645 {lab=pa4}
N 140 2675 100 2675 {lab=lo}
N 180 2675 280 2675 {lab=avdd}
N 180 2705 180 2725 {lab=pa5}
N 180 2725 330 2725 {lab=pa5}
N 330 2725 330 2460 {lab=pa5}
N 330 2460 330 2225 {lab=pa5}
N 330 2225 430 2225 {lab=pa5}
N 430 2225 430 2245 {lab=pa5}
N 390 2275 350 2275 {lab=lo}
N 430 2275 530 2275 {lab=avdd}
N 430 2305 430 2325 {lab=pa6}
N 430 2325 430 2345 {lab=pa6}
N 390 2375 350 2375 {lab=lo}
N 430 2375 530 2375 {lab=avdd}
N 430 2405 430 2425 {lab=pa7}
N 430 2425 430 2445 {lab=pa7}
N 390 2475 350 2475 {lab=lo}
N 430 2475 530 2475 {lab=avdd}
N 430 2505 430 2525 {lab=pa8}
N 430 2525 430 2545 {lab=pa8}
N 390 2575 350 2575 {lab=lo}
N 430 2575 530 2575 {lab=avdd}
N 430 2605 430 2625 {lab=pa9}
N 430 2625 430 2645 {lab=pa9}
N 390 2675 350 2675 {lab=lo}
N 430 2675 530 2675 {lab=avdd}
N 100 2255 100 2275 {lab=lo}
N 100 2275 100 2375 {lab=lo}
N 100 2375 100 2475 {lab=lo}
N 100 2475 100 2575 {lab=lo}
N 100 2575 100 2675 {lab=lo}
N 100 2675 100 2750 {lab=lo}
N 280 2275 280 2375 {lab=avdd}
N 280 2375 280 2475 {lab=avdd}
N 280 2475 280 2575 {lab=avdd}
N 280 2575 280 2675 {lab=avdd}
N 350 2275 350 2375 {lab=lo}
N 350 2375 350 2475 {lab=lo}
N 350 2475 350 2575 {lab=lo}
N 350 2575 350 2675 {lab=lo}
N 350 2675 350 2750 {lab=lo}
N 530 2275 530 2375 {lab=avdd}
N 530 2375 530 2475 {lab=avdd}
N 530 2475 530 2575 {lab=avdd}
N 530 2575 530 2675 {lab=avdd}
N 100 2750 350 2750 {lab=lo}
N 700 2275 660 2275 {lab=mid}
N 740 2275 840 2275 {lab=avdd}
N 740 2305 740 2325 {lab=pb1}
N 740 2325 740 2345 {lab=pb1}
N 700 2375 660 2375 {lab=mid}
N 740 2375 840 2375 {lab=avdd}
N 740 2405 740 2425 {lab=pb2}
N 740 2425 740 2445 {lab=pb2}
N 700 2475 660 2475 {lab=mid}
N 740 2475 840 2475 {lab=avdd}
N 740 2505 740 2525 {lab=pb3}
N 740 2525 740 2545 {lab=pb3}
N 700 2575 660 2575 {lab=mid}
N 740 2575 840 2575 {lab=avdd}
N 740 2605 740 2625 {lab=pb4}
N 740 2625 740 2645 {lab=pb4}
N 700 2675 660 2675 {lab=mid}
N 740 2675 840 2675 {lab=avdd}
N 740 2705 740 2725 {lab=pb5}
N 740 2725 890 2725 {lab=pb5}
N 890 2725 890 2460 {lab=pb5}
N 890 2460 890 2225 {lab=pb5}
N 890 2225 990 2225 {lab=pb5}
N 990 2225 990 2245 {lab=pb5}
N 950 2275 910 2275 {lab=mid}
N 990 2275 1090 2275 {lab=avdd}
N 990 2305 990 2325 {lab=pb6}
N 990 2325 990 2345 {lab=pb6}
N 950 2375 910 2375 {lab=mid}
N 990 2375 1090 2375 {lab=avdd}
N 990 2405 990 2425 {lab=pb7}
N 990 2425 990 2445 {lab=pb7}
N 950 2475 910 2475 {lab=mid}
N 990 2475 1090 2475 {lab=avdd}
N 990 2505 990 2525 {lab=pb8}
N 990 2525 990 2545 {lab=pb8}
N 950 2575 910 2575 {lab=mid}
N 990 2575 1090 2575 {lab=avdd}
N 990 2605 990 2625 {lab=pb9}
N 990 2625 990 2645 {lab=pb9}
N 950 2675 910 2675 {lab=mid}
N 990 2675 1090 2675 {lab=avdd}
N 660 2255 660 2275 {lab=mid}
N 660 2275 660 2375 {lab=mid}
N 660 2375 660 2475 {lab=mid}
N 660 2475 660 2575 {lab=mid}
N 660 2575 660 2675 {lab=mid}
N 660 2675 660 2750 {lab=mid}
N 840 2275 840 2375 {lab=avdd}
N 840 2375 840 2475 {lab=avdd}
N 840 2475 840 2575 {lab=avdd}
N 840 2575 840 2675 {lab=avdd}
N 910 2275 910 2375 {lab=mid}
N 910 2375 910 2475 {lab=mid}
N 910 2475 910 2575 {lab=mid}
N 910 2575 910 2675 {lab=mid}
N 910 2675 910 2750 {lab=mid}
N 1090 2275 1090 2375 {lab=avdd}
N 1090 2375 1090 2475 {lab=avdd}
N 1090 2475 1090 2575 {lab=avdd}
N 1090 2575 1090 2675 {lab=avdd}
N 660 2750 910 2750 {lab=mid}
N 580 2155 580 2185 {lab=csp}
N 180 2185 580 2185 {lab=csp}
N 580 2185 740 2185 {lab=csp}
N 180 2245 180 2185 {lab=csp}
N 740 2245 740 2185 {lab=csp}
N 740 2185 800 2185 {lab=csp}
N 280 2675 280 2705 {lab=avdd}
N 530 2675 530 2705 {lab=avdd}
N 840 2675 840 2705 {lab=avdd}
N 1090 2675 1090 2705 {lab=avdd}
N 140 2890 100 2890 {lab=dpb}
N 180 2890 280 2890 {lab=vss}
N 140 2970 100 2970 {lab=dpb}
N 180 2970 280 2970 {lab=vss}
N 140 3050 100 3050 {lab=dpb}
N 180 3050 280 3050 {lab=vss}
N 140 3130 100 3130 {lab=dpb}
N 180 3130 280 3130 {lab=vss}
N 140 3210 100 3210 {lab=dpb}
N 180 3210 280 3210 {lab=vss}
N 140 3290 100 3290 {lab=dpb}
N 180 3290 280 3290 {lab=vss}
N 390 2890 350 2890 {lab=dpb}
N 430 2890 530 2890 {lab=vss}
N 390 2970 350 2970 {lab=dpb}
N 430 2970 530 2970 {lab=vss}
N 390 3050 350 3050 {lab=dpb}
N 430 3050 530 3050 {lab=vss}
N 390 3130 350 3130 {lab=dpb}
N 430 3130 530 3130 {lab=vss}
N 390 3210 350 3210 {lab=dpb}
N 430 3210 530 3210 {lab=vss}
N 390 3290 350 3290 {lab=dpb}
N 430 3290 530 3290 {lab=vss}
N 100 2870 100 2890 {lab=dpb}
N 100 2890 100 2970 {lab=dpb}
N 100 2970 100 3050 {lab=dpb}
N 100 3050 100 3130 {lab=dpb}
N 100 3130 100 3210 {lab=dpb}
N 100 3210 100 3290 {lab=dpb}
N 100 3290 100 3365 {lab=dpb}
N 280 2890 280 2970 {lab=vss}
N 280 2970 280 3050 {lab=vss}
N 280 3050 280 3130 {lab=vss}
N 280 3130 280 3210 {lab=vss}
N 280 3210 280 3290 {lab=vss}
N 350 2890 350 2970 {lab=dpb}
N 350 2970 350 3050 {lab=dpb}
N 350 3050 350 3130 {lab=dpb}
N 350 3130 350 3210 {lab=dpb}
N 350 3210 350 3290 {lab=dpb}
N 350 3290 350 3365 {lab=dpb}
N 530 2890 530 2970 {lab=vss}
N 530 2970 530 3050 {lab=vss}
N 530 3050 530 3130 {lab=vss}
N 530 3130 530 3210 {lab=vss}
N 530 3210 530 3290 {lab=vss}
N 100 3365 350 3365 {lab=dpb}
N 700 2890 660 2890 {lab=dpb}
N 740 2890 840 2890 {lab=vss}
N 700 2970 660 2970 {lab=dpb}
N 740 2970 840 2970 {lab=vss}
N 700 3050 660 3050 {lab=dpb}
N 740 3050 840 3050 {lab=vss}
N 700 3130 660 3130 {lab=dpb}
N 740 3130 840 3130 {lab=vss}
N 700 3210 660 3210 {lab=dpb}
N 740 3210 840 3210 {lab=vss}
N 700 3290 660 3290 {lab=dpb}
N 740 3290 840 3290 {lab=vss}
N 950 2890 910 2890 {lab=dpb}
N 990 2890 1090 2890 {lab=vss}
N 950 2970 910 2970 {lab=dpb}
N 990 2970 1090 2970 {lab=vss}
N 950 3050 910 3050 {lab=dpb}
N 990 3050 1090 3050 {lab=vss}
N 950 3130 910 3130 {lab=dpb}
N 990 3130 1090 3130 {lab=vss}
N 950 3210 910 3210 {lab=dpb}
N 990 3210 1090 3210 {lab=vss}
N 950 3290 910 3290 {lab=dpb}
N 990 3290 1090 3290 {lab=vss}
N 660 2870 660 2890 {lab=dpb}
N 660 2890 660 2970 {lab=dpb}
N 660 2970 660 3050 {lab=dpb}
N 660 3050 660 3130 {lab=dpb}
N 660 3130 660 3210 {lab=dpb}
N 660 3210 660 3290 {lab=dpb}
N 660 3290 660 3365 {lab=dpb}
N 840 2890 840 2970 {lab=vss}
N 840 2970 840 3050 {lab=vss}
N 840 3050 840 3130 {lab=vss}
N 840 3130 840 3210 {lab=vss}
N 840 3210 840 3290 {lab=vss}
N 910 2890 910 2970 {lab=dpb}
N 910 2970 910 3050 {lab=dpb}
N 910 3050 910 3130 {lab=dpb}
N 910 3130 910 3210 {lab=dpb}
N 910 3210 910 3290 {lab=dpb}
N 910 3290 910 3365 {lab=dpb}
N 1090 2890 1090 2970 {lab=vss}
N 1090 2970 1090 3050 {lab=vss}
N 1090 3050 1090 3130 {lab=vss}
N 1090 3130 1090 3210 {lab=vss}
N 1090 3210 1090 3290 {lab=vss}
N 660 3365 910 3365 {lab=dpb}
N 430 2705 430 2820 {lab=op}
N 430 2820 180 2820 {lab=op}
N 180 2820 180 2860 {lab=op}
N 430 2820 490 2820 {lab=op}
N 990 2705 990 2820 {lab=dpb}
N 990 2820 740 2820 {lab=dpb}
N 740 2820 740 2860 {lab=dpb}
N 660 2870 660 2820 {lab=dpb}
N 660 2820 740 2820 {lab=dpb}
N 990 2820 1050 2820 {lab=dpb}
N 1360 3010 1320 3010 {lab=op}
N 1400 3010 1500 3010 {lab=vss}
N 1360 3090 1320 3090 {lab=op}
N 1400 3090 1500 3090 {lab=vss}
N 1360 3170 1320 3170 {lab=op}
N 1400 3170 1500 3170 {lab=vss}
N 1360 3250 1320 3250 {lab=op}
N 1400 3250 1500 3250 {lab=vss}
N 1320 2990 1320 3010 {lab=op}
N 1320 3010 1320 3090 {lab=op}
N 1320 3090 1320 3170 {lab=op}
N 1320 3170 1320 3250 {lab=op}
N 1500 3010 1500 3090 {lab=vss}
N 1500 3090 1500 3170 {lab=vss}
N 1500 3170 1500 3250 {lab=vss}
N 1660 3010 1620 3010 {lab=op}
N 1700 3010 1800 3010 {lab=vss}
N 1660 3090 1620 3090 {lab=op}
N 1700 3090 1800 3090 {lab=vss}
N 1660 3170 1620 3170 {lab=op}
N 1700 3170 1800 3170 {lab=vss}
N 1660 3250 1620 3250 {lab=op}
N 1700 3250 1800 3250 {lab=vss}
N 1620 2990 1620 3010 {lab=op}
N 1620 3010 1620 3090 {lab=op}
N 1620 3090 1620 3170 {lab=op}
N 1620 3170 1620 3250 {lab=op}
N 1800 3010 1800 3090 {lab=vss}
N 1800 3090 1800 3170 {lab=vss}
N 1800 3170 1800 3250 {lab=vss}
N 1280 2940 1320 2940 {lab=op}
N 1320 2940 1400 2940 {lab=op}
N 1400 2940 1400 2980 {lab=op}
N 1320 2990 1320 2940 {lab=op}
N 1400 2940 1620 2940 {lab=op}
N 1620 2940 1620 2990 {lab=op}
N 1700 2980 1700 2900 {lab=vr}
N 1700 2900 1760 2900 {lab=vr}
N 430 3320 430 3380 {lab=vss}
N 530 3290 530 3380 {lab=vss}
N 280 2890 280 2860 {lab=vss}
N 990 3320 990 3380 {lab=vss}
N 1090 3290 1090 3380 {lab=vss}
N 840 2890 840 2860 {lab=vss}
N 1400 3280 1400 3380 {lab=vss}
N 1500 3250 1500 3380 {lab=vss}
N 1700 3280 1700 3380 {lab=vss}
N 1800 3250 1800 3380 {lab=vss}
N -40 1735 580 1735 {lab=avdd}
N 580 1735 680 1735 {lab=avdd}
N 680 1735 2030 1735 {lab=avdd}
N -40 3380 430 3380 {lab=vss}
N 430 3380 530 3380 {lab=vss}
N 530 3380 990 3380 {lab=vss}
N 990 3380 1090 3380 {lab=vss}
N 1090 3380 1400 3380 {lab=vss}
N 1400 3380 1500 3380 {lab=vss}
N 1500 3380 1700 3380 {lab=vss}
N 1700 3380 1800 3380 {lab=vss}
N 1800 3380 2030 3380 {lab=vss}
N 280 3640 280 3580 {lab=avdd}
N 280 3670 280 3640 {lab=avdd}
N 240 3670 200 3670 {lab=vu}
N 280 4010 280 4120 {lab=vss}
N 280 3980 280 4010 {lab=vss}
N 240 3980 200 3980 {lab=ibias}
N 280 3700 280 3825 {lab=kick}
N 280 3825 280 3950 {lab=kick}
N 280 3825 370 3825 {lab=kick}
N 370 3825 500 3825 {lab=kick}
N 500 3825 500 3910 {lab=kick}
N 500 3910 560 3910 {lab=kick}
N 600 3880 600 3840 {lab=vr}
N 600 3840 640 3840 {lab=vr}
N 600 3940 600 4120 {lab=vss}
N 600 3910 680 3910 {lab=avdd}
N 1100 3640 1100 3580 {lab=avdd}
N 1100 3670 1100 3640 {lab=avdd}
N 1060 3670 1020 3670 {lab=vbp}
N 1060 3770 1020 3770 {lab=vcp}
N 1100 3770 1200 3770 {lab=avdd}
N 1200 3770 1200 3710 {lab=avdd}
N 1100 3800 1100 3860 {lab=vu}
N 1100 3860 1180 3860 {lab=vu}
N 1100 3860 1100 3930 {lab=vu}
N 1100 3960 1100 3930 {lab=vu}
N 1100 3990 1100 4120 {lab=vss}
N 1140 3960 1280 3960 {lab=vr}
N 1280 3960 1440 3960 {lab=vr}
N 1440 3770 1440 3580 {lab=avdd}
N -40 3580 280 3580 {lab=avdd}
N 280 3580 1100 3580 {lab=avdd}
N 1100 3580 1440 3580 {lab=avdd}
N 1440 3580 2030 3580 {lab=avdd}
N -40 4120 280 4120 {lab=vss}
N 280 4120 600 4120 {lab=vss}
N 600 4120 1100 4120 {lab=vss}
N 1100 4120 2030 4120 {lab=vss}
