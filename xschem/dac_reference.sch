v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_reference} -580 -1900 0 0 0.4 0.4 {}
C {iopin.sym} -560 -1300 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -1260 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -1220 0 0 {name=p3 lab=ibias}
C {ipin.sym} -560 -1180 0 0 {name=p4 lab=vbp}
C {ipin.sym} -560 -1140 0 0 {name=p5 lab=vcp}
C {opin.sym} -560 -1100 0 0 {name=p6 lab=vu}
C {iopin.sym} -560 -1060 0 0 {name=p7 lab=vr}
T {I_ref = (gmN + gmP) x dV into the reference units at vr, from replicas of the input pairs at a tenth
of their current, driven by dV = I_R x R around mid-supply; each unit then carries I_ref / 32.} -580 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1340 0 0 {name=PIR0
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -1340 260 -1340 {lab=vbp}
N 320 -1340 340 -1340 {lab=avdd}
N 320 -1310 320 -1300 {lab=ir1}
N 320 -1300 320 -1290 {lab=ir1}
C {lab_pin.sym} 320 -1300 0 1 {name=l1 sig_type=std_logic lab=ir1}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1260 0 0 {name=PIR1
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -1260 260 -1260 {lab=vbp}
N 320 -1260 340 -1260 {lab=avdd}
N 260 -1340 260 -1260 {lab=vbp}
N 340 -1340 340 -1260 {lab=avdd}
N 320 -1230 320 -1220 {lab=ir2}
N 320 -1220 320 -1210 {lab=ir2}
C {lab_pin.sym} 320 -1220 0 1 {name=l2 sig_type=std_logic lab=ir2}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1180 0 0 {name=PIR2
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -1180 260 -1180 {lab=vbp}
N 320 -1180 340 -1180 {lab=avdd}
N 260 -1260 260 -1180 {lab=vbp}
N 340 -1260 340 -1180 {lab=avdd}
N 320 -1150 320 -1140 {lab=ir3}
N 320 -1140 320 -1130 {lab=ir3}
C {lab_pin.sym} 320 -1140 0 1 {name=l3 sig_type=std_logic lab=ir3}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1100 0 0 {name=PIR3
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 280 -1100 260 -1100 {lab=vbp}
N 320 -1100 340 -1100 {lab=avdd}
N 260 -1180 260 -1100 {lab=vbp}
N 340 -1180 340 -1100 {lab=avdd}
N 260 -1360 260 -1340 {lab=vbp}
C {lab_pin.sym} 260 -1360 0 0 {name=l4 sig_type=std_logic lab=vbp}
N 340 -1360 340 -1340 {lab=avdd}
C {lab_pin.sym} 340 -1360 0 1 {name=l5 sig_type=std_logic lab=avdd}
N 320 -1370 320 -1500 {lab=avdd}
T {I_R source, 1 uA: a vbp unit's W/L (3u/2u),
four in series; it feeds mid, so the divider
carries only the mismatch of source and sink} 480 -1340 0 0 0.2 0.2 {}
N 320 -1070 320 -970 {lab=pir}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -940 0 0 {name=PIRC
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -940 0 0 {name=l6 sig_type=std_logic lab=vcp}
N 320 -940 360 -940 {lab=avdd}
C {lab_pin.sym} 360 -940 0 1 {name=l7 sig_type=std_logic lab=avdd}
T {cascode, as PB2} 480 -960 0 0 0.2 0.2 {}
N 320 -910 320 -760 {lab=mid}
C {sg13g2_pr/rppd.sym} 320 -620 0 0 {name=RD
w=1e-6
l=152e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 -760 320 -650 {lab=mid}
N 320 -590 320 -440 {lab=lo}
C {lab_pin.sym} 320 -440 0 1 {name=l8 sig_type=std_logic lab=lo}
T {R, 40 kOhm: dV = 40 mV gives a step of 0.25 mV at
typical, and stays in the pairs' linear range} 370 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -380 0 0 {name=NIR0
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -380 260 -380 {lab=ibias}
N 320 -380 340 -380 {lab=vss}
N 320 -350 320 -330 {lab=nir1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=NIR1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -300 260 -300 {lab=ibias}
N 320 -300 340 -300 {lab=vss}
N 260 -380 260 -300 {lab=ibias}
N 340 -380 340 -300 {lab=vss}
N 320 -270 320 -250 {lab=nir2}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -220 0 0 {name=NIR2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -220 260 -220 {lab=ibias}
N 320 -220 340 -220 {lab=vss}
N 260 -300 260 -220 {lab=ibias}
N 340 -300 340 -220 {lab=vss}
N 320 -190 320 -170 {lab=nir3}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -140 0 0 {name=NIR3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 280 -140 260 -140 {lab=ibias}
N 320 -140 340 -140 {lab=vss}
N 260 -220 260 -140 {lab=ibias}
N 340 -220 340 -140 {lab=vss}
N 260 -400 260 -380 {lab=ibias}
C {lab_pin.sym} 260 -400 0 0 {name=l9 sig_type=std_logic lab=ibias}
N 340 -140 340 -120 {lab=vss}
C {lab_pin.sym} 340 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
N 320 -440 320 -410 {lab=lo}
N 320 -110 320 1500 {lab=vss}
T {I_R sink, 1 uA, sets dV: the ibias diode's W/L (2u/2u),
four in series so that it adds little to MB1's mismatch} 480 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -1000 0 0 {name=PD1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -1030 1020 -1500 {lab=avdd}
N 1020 -1000 1060 -1000 {lab=avdd}
C {lab_pin.sym} 1060 -1000 0 1 {name=l11 sig_type=std_logic lab=avdd}
N 980 -1000 940 -1000 {lab=mid}
N 940 -1000 940 -760 {lab=mid}
N 1020 -970 1020 -760 {lab=mid}
N 320 -760 940 -760 {lab=mid}
N 940 -760 1020 -760 {lab=mid}
C {lab_pin.sym} 1020 -760 0 1 {name=l12 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -620 0 0 {name=PD2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -650 1020 -760 {lab=mid}
N 1020 -620 1060 -620 {lab=mid}
N 1060 -620 1060 -700 {lab=mid}
N 1060 -700 1020 -700 {lab=mid}
N 980 -620 940 -620 {lab=vss}
N 940 -620 940 -540 {lab=vss}
N 1020 -590 1020 -540 {lab=vss}
N 940 -540 1020 -540 {lab=vss}
N 1020 -540 1020 1500 {lab=vss}
T {mid-supply divider: equal diodes, bulks on
their sources, so mid = avdd / 2 as the input
common mode during calibration; 0.2 uA} 1180 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1340 0 0 {name=PLA0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1780 -1340 1760 -1340 {lab=dna}
N 1820 -1340 1840 -1340 {lab=avdd}
N 1820 -1310 1820 -1300 {lab=pla1}
N 1820 -1300 1820 -1290 {lab=pla1}
C {lab_pin.sym} 1820 -1300 0 1 {name=l13 sig_type=std_logic lab=pla1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1260 0 0 {name=PLA1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1780 -1260 1760 -1260 {lab=dna}
N 1820 -1260 1840 -1260 {lab=avdd}
N 1760 -1340 1760 -1260 {lab=dna}
N 1840 -1340 1840 -1260 {lab=avdd}
N 1820 -1230 1820 -1220 {lab=pla2}
N 1820 -1220 1820 -1210 {lab=pla2}
C {lab_pin.sym} 1820 -1220 0 1 {name=l14 sig_type=std_logic lab=pla2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1180 0 0 {name=PLA2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1780 -1180 1760 -1180 {lab=dna}
N 1820 -1180 1840 -1180 {lab=avdd}
N 1760 -1260 1760 -1180 {lab=dna}
N 1840 -1260 1840 -1180 {lab=avdd}
N 1820 -1150 1820 -1140 {lab=pla3}
N 1820 -1140 1820 -1130 {lab=pla3}
C {lab_pin.sym} 1820 -1140 0 1 {name=l15 sig_type=std_logic lab=pla3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1100 0 0 {name=PLA3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1780 -1100 1760 -1100 {lab=dna}
N 1820 -1100 1840 -1100 {lab=avdd}
N 1760 -1180 1760 -1100 {lab=dna}
N 1840 -1180 1840 -1100 {lab=avdd}
N 1820 -1070 1820 -1060 {lab=pla4}
N 1820 -1060 1820 -1050 {lab=pla4}
C {lab_pin.sym} 1820 -1060 0 1 {name=l16 sig_type=std_logic lab=pla4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1020 0 0 {name=PLA4
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1780 -1020 1760 -1020 {lab=dna}
N 1820 -1020 1840 -1020 {lab=avdd}
N 1760 -1100 1760 -1020 {lab=dna}
N 1840 -1100 1840 -1020 {lab=avdd}
N 1840 -1360 1840 -1340 {lab=avdd}
C {lab_pin.sym} 1840 -1360 0 1 {name=l17 sig_type=std_logic lab=avdd}
N 1820 -1370 1820 -1500 {lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1340 0 0 {name=PLB0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -1340 2160 -1340 {lab=dna}
N 2220 -1340 2240 -1340 {lab=avdd}
N 2220 -1310 2220 -1300 {lab=plb1}
N 2220 -1300 2220 -1290 {lab=plb1}
C {lab_pin.sym} 2220 -1300 0 1 {name=l18 sig_type=std_logic lab=plb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1260 0 0 {name=PLB1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -1260 2160 -1260 {lab=dna}
N 2220 -1260 2240 -1260 {lab=avdd}
N 2160 -1340 2160 -1260 {lab=dna}
N 2240 -1340 2240 -1260 {lab=avdd}
N 2220 -1230 2220 -1220 {lab=plb2}
N 2220 -1220 2220 -1210 {lab=plb2}
C {lab_pin.sym} 2220 -1220 0 1 {name=l19 sig_type=std_logic lab=plb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1180 0 0 {name=PLB2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -1180 2160 -1180 {lab=dna}
N 2220 -1180 2240 -1180 {lab=avdd}
N 2160 -1260 2160 -1180 {lab=dna}
N 2240 -1260 2240 -1180 {lab=avdd}
N 2220 -1150 2220 -1140 {lab=plb3}
N 2220 -1140 2220 -1130 {lab=plb3}
C {lab_pin.sym} 2220 -1140 0 1 {name=l20 sig_type=std_logic lab=plb3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1100 0 0 {name=PLB3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -1100 2160 -1100 {lab=dna}
N 2220 -1100 2240 -1100 {lab=avdd}
N 2160 -1180 2160 -1100 {lab=dna}
N 2240 -1180 2240 -1100 {lab=avdd}
N 2220 -1070 2220 -1060 {lab=plb4}
N 2220 -1060 2220 -1050 {lab=plb4}
C {lab_pin.sym} 2220 -1060 0 1 {name=l21 sig_type=std_logic lab=plb4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1020 0 0 {name=PLB4
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 -1020 2160 -1020 {lab=dna}
N 2220 -1020 2240 -1020 {lab=avdd}
N 2160 -1100 2160 -1020 {lab=dna}
N 2240 -1100 2240 -1020 {lab=avdd}
N 2240 -1360 2240 -1340 {lab=avdd}
C {lab_pin.sym} 2240 -1360 0 1 {name=l22 sig_type=std_logic lab=avdd}
N 2220 -1370 2220 -1500 {lab=avdd}
N 1820 -990 1820 -950 {lab=dna}
N 1760 -1020 1760 -950 {lab=dna}
N 1760 -950 1820 -950 {lab=dna}
N 1820 -950 2160 -950 {lab=dna}
N 2160 -1020 2160 -950 {lab=dna}
C {lab_pin.sym} 1760 -950 0 0 {name=l23 sig_type=std_logic lab=dna}
C {lab_pin.sym} 2220 -950 0 1 {name=l24 sig_type=std_logic lab=vr}
N 2220 -990 2220 -950 {lab=vr}
T {mirror load, 2u x 50u in five: gm/Id
near 4 and 100 um2, so its error stays
under half of the pair's} 2380 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -860 0 0 {name=NA0
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -860 1760 -860 {lab=lo}
N 1820 -860 1840 -860 {lab=vss}
N 1820 -830 1820 -810 {lab=na1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -780 0 0 {name=NA1
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -780 1760 -780 {lab=lo}
N 1820 -780 1840 -780 {lab=vss}
N 1760 -860 1760 -780 {lab=lo}
N 1840 -860 1840 -780 {lab=vss}
N 1820 -750 1820 -730 {lab=na2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -700 0 0 {name=NA2
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -700 1760 -700 {lab=lo}
N 1820 -700 1840 -700 {lab=vss}
N 1760 -780 1760 -700 {lab=lo}
N 1840 -780 1840 -700 {lab=vss}
N 1820 -670 1820 -650 {lab=na3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -620 0 0 {name=NA3
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -620 1760 -620 {lab=lo}
N 1820 -620 1840 -620 {lab=vss}
N 1760 -700 1760 -620 {lab=lo}
N 1840 -700 1840 -620 {lab=vss}
N 1820 -590 1820 -570 {lab=na4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -540 0 0 {name=NA4
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -540 1760 -540 {lab=lo}
N 1820 -540 1840 -540 {lab=vss}
N 1760 -620 1760 -540 {lab=lo}
N 1840 -620 1840 -540 {lab=vss}
N 1820 -510 1820 -490 {lab=na5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -460 0 0 {name=NA5
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -460 1760 -460 {lab=lo}
N 1820 -460 1840 -460 {lab=vss}
N 1760 -540 1760 -460 {lab=lo}
N 1840 -540 1840 -460 {lab=vss}
N 1820 -430 1820 -410 {lab=na6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -380 0 0 {name=NA6
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -380 1760 -380 {lab=lo}
N 1820 -380 1840 -380 {lab=vss}
N 1760 -460 1760 -380 {lab=lo}
N 1840 -460 1840 -380 {lab=vss}
N 1820 -350 1820 -330 {lab=na7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=NA7
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -300 1760 -300 {lab=lo}
N 1820 -300 1840 -300 {lab=vss}
N 1760 -380 1760 -300 {lab=lo}
N 1840 -380 1840 -300 {lab=vss}
N 1820 -270 1820 -250 {lab=na8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -220 0 0 {name=NA8
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -220 1760 -220 {lab=lo}
N 1820 -220 1840 -220 {lab=vss}
N 1760 -300 1760 -220 {lab=lo}
N 1840 -300 1840 -220 {lab=vss}
N 1820 -190 1820 -170 {lab=na9}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -140 0 0 {name=NA9
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -140 1760 -140 {lab=lo}
N 1820 -140 1840 -140 {lab=vss}
N 1760 -220 1760 -140 {lab=lo}
N 1840 -220 1840 -140 {lab=vss}
N 1760 -880 1760 -860 {lab=lo}
C {lab_pin.sym} 1760 -880 0 0 {name=l25 sig_type=std_logic lab=lo}
N 1840 -140 1840 -120 {lab=vss}
C {lab_pin.sym} 1840 -120 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1820 -950 1820 -890 {lab=dna}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -860 0 0 {name=NB0
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -860 2160 -860 {lab=mid}
N 2220 -860 2240 -860 {lab=vss}
N 2220 -830 2220 -810 {lab=nb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -780 0 0 {name=NB1
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -780 2160 -780 {lab=mid}
N 2220 -780 2240 -780 {lab=vss}
N 2160 -860 2160 -780 {lab=mid}
N 2240 -860 2240 -780 {lab=vss}
N 2220 -750 2220 -730 {lab=nb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -700 0 0 {name=NB2
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -700 2160 -700 {lab=mid}
N 2220 -700 2240 -700 {lab=vss}
N 2160 -780 2160 -700 {lab=mid}
N 2240 -780 2240 -700 {lab=vss}
N 2220 -670 2220 -650 {lab=nb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -620 0 0 {name=NB3
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -620 2160 -620 {lab=mid}
N 2220 -620 2240 -620 {lab=vss}
N 2160 -700 2160 -620 {lab=mid}
N 2240 -700 2240 -620 {lab=vss}
N 2220 -590 2220 -570 {lab=nb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -540 0 0 {name=NB4
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -540 2160 -540 {lab=mid}
N 2220 -540 2240 -540 {lab=vss}
N 2160 -620 2160 -540 {lab=mid}
N 2240 -620 2240 -540 {lab=vss}
N 2220 -510 2220 -490 {lab=nb5}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -460 0 0 {name=NB5
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -460 2160 -460 {lab=mid}
N 2220 -460 2240 -460 {lab=vss}
N 2160 -540 2160 -460 {lab=mid}
N 2240 -540 2240 -460 {lab=vss}
N 2220 -430 2220 -410 {lab=nb6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -380 0 0 {name=NB6
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -380 2160 -380 {lab=mid}
N 2220 -380 2240 -380 {lab=vss}
N 2160 -460 2160 -380 {lab=mid}
N 2240 -460 2240 -380 {lab=vss}
N 2220 -350 2220 -330 {lab=nb7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -300 0 0 {name=NB7
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -300 2160 -300 {lab=mid}
N 2220 -300 2240 -300 {lab=vss}
N 2160 -380 2160 -300 {lab=mid}
N 2240 -380 2240 -300 {lab=vss}
N 2220 -270 2220 -250 {lab=nb8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -220 0 0 {name=NB8
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -220 2160 -220 {lab=mid}
N 2220 -220 2240 -220 {lab=vss}
N 2160 -300 2160 -220 {lab=mid}
N 2240 -300 2240 -220 {lab=vss}
N 2220 -190 2220 -170 {lab=nb9}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -140 0 0 {name=NB9
l=3u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -140 2160 -140 {lab=mid}
N 2220 -140 2240 -140 {lab=vss}
N 2160 -220 2160 -140 {lab=mid}
N 2240 -220 2240 -140 {lab=vss}
N 2160 -880 2160 -860 {lab=mid}
C {lab_pin.sym} 2160 -880 0 0 {name=l27 sig_type=std_logic lab=mid}
N 2240 -140 2240 -120 {lab=vss}
C {lab_pin.sym} 2240 -120 0 1 {name=l28 sig_type=std_logic lab=vss}
N 2220 -950 2220 -890 {lab=vr}
T {N pair: MN1's device (10u/3u, ng=2) ten in series,
a tenth of its W/L at a tenth of its current, so the
same gm/Id; 300 um2 keeps the offset near 0.6 mV} 2380 -820 0 0 0.2 0.2 {}
N 1820 -110 1820 -50 {lab=csn}
N 2220 -110 2220 -50 {lab=csn}
N 1820 -50 2220 -50 {lab=csn}
N 2020 -50 2020 0 {lab=csn}
C {lab_pin.sym} 2020 0 0 1 {name=l29 sig_type=std_logic lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 30 0 0 {name=NT0
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 30 1960 30 {lab=ibias}
N 2020 30 2040 30 {lab=vss}
N 2020 60 2020 80 {lab=nt1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 110 0 0 {name=NT1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 110 1960 110 {lab=ibias}
N 2020 110 2040 110 {lab=vss}
N 1960 30 1960 110 {lab=ibias}
N 2040 30 2040 110 {lab=vss}
N 2020 140 2020 160 {lab=nt2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 190 0 0 {name=NT2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 190 1960 190 {lab=ibias}
N 2020 190 2040 190 {lab=vss}
N 1960 110 1960 190 {lab=ibias}
N 2040 110 2040 190 {lab=vss}
N 2020 220 2020 240 {lab=nt3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 270 0 0 {name=NT3
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 270 1960 270 {lab=ibias}
N 2020 270 2040 270 {lab=vss}
N 1960 190 1960 270 {lab=ibias}
N 2040 190 2040 270 {lab=vss}
N 1960 10 1960 30 {lab=ibias}
C {lab_pin.sym} 1960 10 0 0 {name=l30 sig_type=std_logic lab=ibias}
N 2040 270 2040 290 {lab=vss}
C {lab_pin.sym} 2040 290 0 1 {name=l31 sig_type=std_logic lab=vss}
N 2020 300 2020 1500 {lab=vss}
T {tail, 1 uA: a tenth of the input N tail
(the ibias diode's W/L, four in series)} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1340 0 0 {name=PT0
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3480 -1340 3460 -1340 {lab=vbp}
N 3520 -1340 3540 -1340 {lab=avdd}
N 3520 -1310 3520 -1300 {lab=pt1}
N 3520 -1300 3520 -1290 {lab=pt1}
C {lab_pin.sym} 3520 -1300 0 1 {name=l32 sig_type=std_logic lab=pt1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1260 0 0 {name=PT1
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3480 -1260 3460 -1260 {lab=vbp}
N 3520 -1260 3540 -1260 {lab=avdd}
N 3460 -1340 3460 -1260 {lab=vbp}
N 3540 -1340 3540 -1260 {lab=avdd}
N 3520 -1230 3520 -1220 {lab=pt2}
N 3520 -1220 3520 -1210 {lab=pt2}
C {lab_pin.sym} 3520 -1220 0 1 {name=l33 sig_type=std_logic lab=pt2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1180 0 0 {name=PT2
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3480 -1180 3460 -1180 {lab=vbp}
N 3520 -1180 3540 -1180 {lab=avdd}
N 3460 -1260 3460 -1180 {lab=vbp}
N 3540 -1260 3540 -1180 {lab=avdd}
N 3520 -1150 3520 -1140 {lab=pt3}
N 3520 -1140 3520 -1130 {lab=pt3}
C {lab_pin.sym} 3520 -1140 0 1 {name=l34 sig_type=std_logic lab=pt3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1100 0 0 {name=PT3
l=2u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3480 -1100 3460 -1100 {lab=vbp}
N 3520 -1100 3540 -1100 {lab=avdd}
N 3460 -1180 3460 -1100 {lab=vbp}
N 3540 -1180 3540 -1100 {lab=avdd}
N 3460 -1360 3460 -1340 {lab=vbp}
C {lab_pin.sym} 3460 -1360 0 0 {name=l35 sig_type=std_logic lab=vbp}
N 3540 -1360 3540 -1340 {lab=avdd}
C {lab_pin.sym} 3540 -1360 0 1 {name=l36 sig_type=std_logic lab=avdd}
N 3520 -1370 3520 -1500 {lab=avdd}
T {tail, 1 uA: a tenth of the input P tail
(a vbp unit's W/L, four in series)} 3680 -1320 0 0 0.2 0.2 {}
N 3520 -1070 3520 -1030 {lab=csp}
N 3320 -1030 3720 -1030 {lab=csp}
C {lab_pin.sym} 3520 -1030 0 1 {name=l37 sig_type=std_logic lab=csp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -960 0 0 {name=PA0
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -960 3260 -960 {lab=lo}
N 3320 -960 3340 -960 {lab=avdd}
N 3320 -930 3320 -920 {lab=pa1}
N 3320 -920 3320 -910 {lab=pa1}
C {lab_pin.sym} 3320 -920 0 1 {name=l38 sig_type=std_logic lab=pa1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -880 0 0 {name=PA1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -880 3260 -880 {lab=lo}
N 3320 -880 3340 -880 {lab=avdd}
N 3260 -960 3260 -880 {lab=lo}
N 3340 -960 3340 -880 {lab=avdd}
N 3320 -850 3320 -840 {lab=pa2}
N 3320 -840 3320 -830 {lab=pa2}
C {lab_pin.sym} 3320 -840 0 1 {name=l39 sig_type=std_logic lab=pa2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -800 0 0 {name=PA2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -800 3260 -800 {lab=lo}
N 3320 -800 3340 -800 {lab=avdd}
N 3260 -880 3260 -800 {lab=lo}
N 3340 -880 3340 -800 {lab=avdd}
N 3320 -770 3320 -760 {lab=pa3}
N 3320 -760 3320 -750 {lab=pa3}
C {lab_pin.sym} 3320 -760 0 1 {name=l40 sig_type=std_logic lab=pa3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -720 0 0 {name=PA3
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -720 3260 -720 {lab=lo}
N 3320 -720 3340 -720 {lab=avdd}
N 3260 -800 3260 -720 {lab=lo}
N 3340 -800 3340 -720 {lab=avdd}
N 3320 -690 3320 -680 {lab=pa4}
N 3320 -680 3320 -670 {lab=pa4}
C {lab_pin.sym} 3320 -680 0 1 {name=l41 sig_type=std_logic lab=pa4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -640 0 0 {name=PA4
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -640 3260 -640 {lab=lo}
N 3320 -640 3340 -640 {lab=avdd}
N 3260 -720 3260 -640 {lab=lo}
N 3340 -720 3340 -640 {lab=avdd}
N 3320 -610 3320 -600 {lab=pa5}
N 3320 -600 3320 -590 {lab=pa5}
C {lab_pin.sym} 3320 -600 0 1 {name=l42 sig_type=std_logic lab=pa5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -560 0 0 {name=PA5
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -560 3260 -560 {lab=lo}
N 3320 -560 3340 -560 {lab=avdd}
N 3260 -640 3260 -560 {lab=lo}
N 3340 -640 3340 -560 {lab=avdd}
N 3320 -530 3320 -520 {lab=pa6}
N 3320 -520 3320 -510 {lab=pa6}
C {lab_pin.sym} 3320 -520 0 1 {name=l43 sig_type=std_logic lab=pa6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -480 0 0 {name=PA6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -480 3260 -480 {lab=lo}
N 3320 -480 3340 -480 {lab=avdd}
N 3260 -560 3260 -480 {lab=lo}
N 3340 -560 3340 -480 {lab=avdd}
N 3320 -450 3320 -440 {lab=pa7}
N 3320 -440 3320 -430 {lab=pa7}
C {lab_pin.sym} 3320 -440 0 1 {name=l44 sig_type=std_logic lab=pa7}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -400 0 0 {name=PA7
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -400 3260 -400 {lab=lo}
N 3320 -400 3340 -400 {lab=avdd}
N 3260 -480 3260 -400 {lab=lo}
N 3340 -480 3340 -400 {lab=avdd}
N 3320 -370 3320 -360 {lab=pa8}
N 3320 -360 3320 -350 {lab=pa8}
C {lab_pin.sym} 3320 -360 0 1 {name=l45 sig_type=std_logic lab=pa8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -320 0 0 {name=PA8
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -320 3260 -320 {lab=lo}
N 3320 -320 3340 -320 {lab=avdd}
N 3260 -400 3260 -320 {lab=lo}
N 3340 -400 3340 -320 {lab=avdd}
N 3320 -290 3320 -280 {lab=pa9}
N 3320 -280 3320 -270 {lab=pa9}
C {lab_pin.sym} 3320 -280 0 1 {name=l46 sig_type=std_logic lab=pa9}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -240 0 0 {name=PA9
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 -240 3260 -240 {lab=lo}
N 3320 -240 3340 -240 {lab=avdd}
N 3260 -320 3260 -240 {lab=lo}
N 3340 -320 3340 -240 {lab=avdd}
N 3260 -980 3260 -960 {lab=lo}
C {lab_pin.sym} 3260 -980 0 0 {name=l47 sig_type=std_logic lab=lo}
N 3340 -980 3340 -960 {lab=avdd}
C {lab_pin.sym} 3340 -980 0 1 {name=l48 sig_type=std_logic lab=avdd}
N 3320 -1030 3320 -990 {lab=csp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -960 0 0 {name=PB0
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -960 3660 -960 {lab=mid}
N 3720 -960 3740 -960 {lab=avdd}
N 3720 -930 3720 -920 {lab=pb1}
N 3720 -920 3720 -910 {lab=pb1}
C {lab_pin.sym} 3720 -920 0 1 {name=l49 sig_type=std_logic lab=pb1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -880 0 0 {name=PB1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -880 3660 -880 {lab=mid}
N 3720 -880 3740 -880 {lab=avdd}
N 3660 -960 3660 -880 {lab=mid}
N 3740 -960 3740 -880 {lab=avdd}
N 3720 -850 3720 -840 {lab=pb2}
N 3720 -840 3720 -830 {lab=pb2}
C {lab_pin.sym} 3720 -840 0 1 {name=l50 sig_type=std_logic lab=pb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -800 0 0 {name=PB2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -800 3660 -800 {lab=mid}
N 3720 -800 3740 -800 {lab=avdd}
N 3660 -880 3660 -800 {lab=mid}
N 3740 -880 3740 -800 {lab=avdd}
N 3720 -770 3720 -760 {lab=pb3}
N 3720 -760 3720 -750 {lab=pb3}
C {lab_pin.sym} 3720 -760 0 1 {name=l51 sig_type=std_logic lab=pb3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -720 0 0 {name=PB3
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -720 3660 -720 {lab=mid}
N 3720 -720 3740 -720 {lab=avdd}
N 3660 -800 3660 -720 {lab=mid}
N 3740 -800 3740 -720 {lab=avdd}
N 3720 -690 3720 -680 {lab=pb4}
N 3720 -680 3720 -670 {lab=pb4}
C {lab_pin.sym} 3720 -680 0 1 {name=l52 sig_type=std_logic lab=pb4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -640 0 0 {name=PB4
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -640 3660 -640 {lab=mid}
N 3720 -640 3740 -640 {lab=avdd}
N 3660 -720 3660 -640 {lab=mid}
N 3740 -720 3740 -640 {lab=avdd}
N 3720 -610 3720 -600 {lab=pb5}
N 3720 -600 3720 -590 {lab=pb5}
C {lab_pin.sym} 3720 -600 0 1 {name=l53 sig_type=std_logic lab=pb5}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -560 0 0 {name=PB5
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -560 3660 -560 {lab=mid}
N 3720 -560 3740 -560 {lab=avdd}
N 3660 -640 3660 -560 {lab=mid}
N 3740 -640 3740 -560 {lab=avdd}
N 3720 -530 3720 -520 {lab=pb6}
N 3720 -520 3720 -510 {lab=pb6}
C {lab_pin.sym} 3720 -520 0 1 {name=l54 sig_type=std_logic lab=pb6}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -480 0 0 {name=PB6
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -480 3660 -480 {lab=mid}
N 3720 -480 3740 -480 {lab=avdd}
N 3660 -560 3660 -480 {lab=mid}
N 3740 -560 3740 -480 {lab=avdd}
N 3720 -450 3720 -440 {lab=pb7}
N 3720 -440 3720 -430 {lab=pb7}
C {lab_pin.sym} 3720 -440 0 1 {name=l55 sig_type=std_logic lab=pb7}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -400 0 0 {name=PB7
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -400 3660 -400 {lab=mid}
N 3720 -400 3740 -400 {lab=avdd}
N 3660 -480 3660 -400 {lab=mid}
N 3740 -480 3740 -400 {lab=avdd}
N 3720 -370 3720 -360 {lab=pb8}
N 3720 -360 3720 -350 {lab=pb8}
C {lab_pin.sym} 3720 -360 0 1 {name=l56 sig_type=std_logic lab=pb8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -320 0 0 {name=PB8
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -320 3660 -320 {lab=mid}
N 3720 -320 3740 -320 {lab=avdd}
N 3660 -400 3660 -320 {lab=mid}
N 3740 -400 3740 -320 {lab=avdd}
N 3720 -290 3720 -280 {lab=pb9}
N 3720 -280 3720 -270 {lab=pb9}
C {lab_pin.sym} 3720 -280 0 1 {name=l57 sig_type=std_logic lab=pb9}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -240 0 0 {name=PB9
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3680 -240 3660 -240 {lab=mid}
N 3720 -240 3740 -240 {lab=avdd}
N 3660 -320 3660 -240 {lab=mid}
N 3740 -320 3740 -240 {lab=avdd}
N 3660 -980 3660 -960 {lab=mid}
C {lab_pin.sym} 3660 -980 0 0 {name=l58 sig_type=std_logic lab=mid}
N 3740 -980 3740 -960 {lab=avdd}
C {lab_pin.sym} 3740 -980 0 1 {name=l59 sig_type=std_logic lab=avdd}
N 3720 -1030 3720 -990 {lab=csp}
T {P pair: MP1's device (20u/2u, ng=2) ten
in series; 400 um2 keeps the offset near
0.3 mV} 3880 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -80 0 0 {name=NLA0
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 -80 3260 -80 {lab=dpb}
N 3320 -80 3340 -80 {lab=vss}
N 3320 -50 3320 -30 {lab=nla1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=NLA1
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 0 3260 0 {lab=dpb}
N 3320 0 3340 0 {lab=vss}
N 3260 -80 3260 0 {lab=dpb}
N 3340 -80 3340 0 {lab=vss}
N 3320 30 3320 50 {lab=nla2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 80 0 0 {name=NLA2
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 80 3260 80 {lab=dpb}
N 3320 80 3340 80 {lab=vss}
N 3260 0 3260 80 {lab=dpb}
N 3340 0 3340 80 {lab=vss}
N 3320 110 3320 130 {lab=nla3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 160 0 0 {name=NLA3
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 160 3260 160 {lab=dpb}
N 3320 160 3340 160 {lab=vss}
N 3260 80 3260 160 {lab=dpb}
N 3340 80 3340 160 {lab=vss}
N 3320 190 3320 210 {lab=nla4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 240 0 0 {name=NLA4
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 240 3260 240 {lab=dpb}
N 3320 240 3340 240 {lab=vss}
N 3260 160 3260 240 {lab=dpb}
N 3340 160 3340 240 {lab=vss}
N 3320 270 3320 290 {lab=nla5}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 320 0 0 {name=NLA5
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 320 3260 320 {lab=dpb}
N 3320 320 3340 320 {lab=vss}
N 3260 240 3260 320 {lab=dpb}
N 3340 240 3340 320 {lab=vss}
N 3320 350 3320 370 {lab=nla6}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 0 {name=NLA6
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 400 3260 400 {lab=dpb}
N 3320 400 3340 400 {lab=vss}
N 3260 320 3260 400 {lab=dpb}
N 3340 320 3340 400 {lab=vss}
N 3320 430 3320 450 {lab=nla7}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 480 0 0 {name=NLA7
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 480 3260 480 {lab=dpb}
N 3320 480 3340 480 {lab=vss}
N 3260 400 3260 480 {lab=dpb}
N 3340 400 3340 480 {lab=vss}
N 3320 510 3320 530 {lab=nla8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 560 0 0 {name=NLA8
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 560 3260 560 {lab=dpb}
N 3320 560 3340 560 {lab=vss}
N 3260 480 3260 560 {lab=dpb}
N 3340 480 3340 560 {lab=vss}
N 3320 590 3320 610 {lab=nla9}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 640 0 0 {name=NLA9
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 640 3260 640 {lab=dpb}
N 3320 640 3340 640 {lab=vss}
N 3260 560 3260 640 {lab=dpb}
N 3340 560 3340 640 {lab=vss}
N 3320 670 3320 690 {lab=nla10}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 720 0 0 {name=NLA10
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 720 3260 720 {lab=dpb}
N 3320 720 3340 720 {lab=vss}
N 3260 640 3260 720 {lab=dpb}
N 3340 640 3340 720 {lab=vss}
N 3320 750 3320 770 {lab=nla11}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 800 0 0 {name=NLA11
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3280 800 3260 800 {lab=dpb}
N 3320 800 3340 800 {lab=vss}
N 3260 720 3260 800 {lab=dpb}
N 3340 720 3340 800 {lab=vss}
N 3340 800 3340 820 {lab=vss}
C {lab_pin.sym} 3340 820 0 1 {name=l60 sig_type=std_logic lab=vss}
N 3320 -210 3320 -110 {lab=op}
N 3320 830 3320 1500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -80 0 0 {name=NLB0
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 -80 3660 -80 {lab=dpb}
N 3720 -80 3740 -80 {lab=vss}
N 3720 -50 3720 -30 {lab=nlb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 0 0 0 {name=NLB1
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 0 3660 0 {lab=dpb}
N 3720 0 3740 0 {lab=vss}
N 3660 -80 3660 0 {lab=dpb}
N 3740 -80 3740 0 {lab=vss}
N 3720 30 3720 50 {lab=nlb2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 80 0 0 {name=NLB2
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 80 3660 80 {lab=dpb}
N 3720 80 3740 80 {lab=vss}
N 3660 0 3660 80 {lab=dpb}
N 3740 0 3740 80 {lab=vss}
N 3720 110 3720 130 {lab=nlb3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 160 0 0 {name=NLB3
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 160 3660 160 {lab=dpb}
N 3720 160 3740 160 {lab=vss}
N 3660 80 3660 160 {lab=dpb}
N 3740 80 3740 160 {lab=vss}
N 3720 190 3720 210 {lab=nlb4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 240 0 0 {name=NLB4
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 240 3660 240 {lab=dpb}
N 3720 240 3740 240 {lab=vss}
N 3660 160 3660 240 {lab=dpb}
N 3740 160 3740 240 {lab=vss}
N 3720 270 3720 290 {lab=nlb5}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 320 0 0 {name=NLB5
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 320 3660 320 {lab=dpb}
N 3720 320 3740 320 {lab=vss}
N 3660 240 3660 320 {lab=dpb}
N 3740 240 3740 320 {lab=vss}
N 3720 350 3720 370 {lab=nlb6}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 400 0 0 {name=NLB6
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 400 3660 400 {lab=dpb}
N 3720 400 3740 400 {lab=vss}
N 3660 320 3660 400 {lab=dpb}
N 3740 320 3740 400 {lab=vss}
N 3720 430 3720 450 {lab=nlb7}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 480 0 0 {name=NLB7
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 480 3660 480 {lab=dpb}
N 3720 480 3740 480 {lab=vss}
N 3660 400 3660 480 {lab=dpb}
N 3740 400 3740 480 {lab=vss}
N 3720 510 3720 530 {lab=nlb8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 560 0 0 {name=NLB8
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 560 3660 560 {lab=dpb}
N 3720 560 3740 560 {lab=vss}
N 3660 480 3660 560 {lab=dpb}
N 3740 480 3740 560 {lab=vss}
N 3720 590 3720 610 {lab=nlb9}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 640 0 0 {name=NLB9
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 640 3660 640 {lab=dpb}
N 3720 640 3740 640 {lab=vss}
N 3660 560 3660 640 {lab=dpb}
N 3740 560 3740 640 {lab=vss}
N 3720 670 3720 690 {lab=nlb10}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 720 0 0 {name=NLB10
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 720 3660 720 {lab=dpb}
N 3720 720 3740 720 {lab=vss}
N 3660 640 3660 720 {lab=dpb}
N 3740 640 3740 720 {lab=vss}
N 3720 750 3720 770 {lab=nlb11}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 800 0 0 {name=NLB11
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3680 800 3660 800 {lab=dpb}
N 3720 800 3740 800 {lab=vss}
N 3660 720 3660 800 {lab=dpb}
N 3740 720 3740 800 {lab=vss}
N 3740 800 3740 820 {lab=vss}
C {lab_pin.sym} 3740 820 0 1 {name=l61 sig_type=std_logic lab=vss}
N 3720 -210 3720 -110 {lab=dpb}
N 3720 830 3720 1500 {lab=vss}
N 3720 -170 3660 -170 {lab=dpb}
N 3660 -170 3660 -80 {lab=dpb}
N 3260 -120 3260 -80 {lab=dpb}
N 3260 -120 3660 -120 {lab=dpb}
C {lab_pin.sym} 3660 -120 0 1 {name=l62 sig_type=std_logic lab=dpb}
T {mirror load, 3u x 120u in twelve:
gm/Id near 3 and 360 um2, so its
error stays under half of the pair's} 3880 120 0 0 0.2 0.2 {}
N 3320 -170 3420 -170 {lab=op}
C {lab_pin.sym} 3420 -170 0 1 {name=l63 sig_type=std_logic lab=op}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1100 0 0 {name=NS10
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4480 1100 4460 1100 {lab=op}
N 4520 1100 4540 1100 {lab=vss}
N 4520 1130 4520 1150 {lab=ns11}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1180 0 0 {name=NS11
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4480 1180 4460 1180 {lab=op}
N 4520 1180 4540 1180 {lab=vss}
N 4460 1100 4460 1180 {lab=op}
N 4540 1100 4540 1180 {lab=vss}
N 4520 1210 4520 1230 {lab=ns12}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1260 0 0 {name=NS12
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4480 1260 4460 1260 {lab=op}
N 4520 1260 4540 1260 {lab=vss}
N 4460 1180 4460 1260 {lab=op}
N 4540 1180 4540 1260 {lab=vss}
N 4520 1290 4520 1310 {lab=ns13}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 1340 0 0 {name=NS13
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4480 1340 4460 1340 {lab=op}
N 4520 1340 4540 1340 {lab=vss}
N 4460 1260 4460 1340 {lab=op}
N 4540 1260 4540 1340 {lab=vss}
N 4540 1340 4540 1360 {lab=vss}
C {lab_pin.sym} 4540 1360 0 1 {name=l64 sig_type=std_logic lab=vss}
N 4520 1370 4520 1500 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1100 0 0 {name=NS20
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4780 1100 4760 1100 {lab=op}
N 4820 1100 4840 1100 {lab=vss}
N 4820 1130 4820 1150 {lab=ns21}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1180 0 0 {name=NS21
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4780 1180 4760 1180 {lab=op}
N 4820 1180 4840 1180 {lab=vss}
N 4760 1100 4760 1180 {lab=op}
N 4840 1100 4840 1180 {lab=vss}
N 4820 1210 4820 1230 {lab=ns22}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1260 0 0 {name=NS22
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4780 1260 4760 1260 {lab=op}
N 4820 1260 4840 1260 {lab=vss}
N 4760 1180 4760 1260 {lab=op}
N 4840 1180 4840 1260 {lab=vss}
N 4820 1290 4820 1310 {lab=ns23}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1340 0 0 {name=NS23
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4780 1340 4760 1340 {lab=op}
N 4820 1340 4840 1340 {lab=vss}
N 4760 1260 4760 1340 {lab=op}
N 4840 1260 4840 1340 {lab=vss}
N 4840 1340 4840 1360 {lab=vss}
C {lab_pin.sym} 4840 1360 0 1 {name=l65 sig_type=std_logic lab=vss}
N 4820 1370 4820 1500 {lab=vss}
N 4460 1100 4460 1040 {lab=op}
N 4760 1100 4760 1040 {lab=op}
N 4460 1040 4520 1040 {lab=op}
N 4520 1040 4760 1040 {lab=op}
N 4520 1070 4520 1040 {lab=op}
N 4520 1040 4520 980 {lab=op}
C {lab_pin.sym} 4520 980 0 0 {name=l66 sig_type=std_logic lab=op}
N 4820 1070 4820 980 {lab=vr}
C {lab_pin.sym} 4820 980 0 1 {name=l67 sig_type=std_logic lab=vr}
T {sum mirror, 1:1, 1u x 40u in four:
0.6 % on the P half's 0.19 uA} 4400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -1300 0 0 {name=PF
l=2u
w=3u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5580 -1300 0 0 {name=l68 sig_type=std_logic lab=vbp}
N 5620 -1330 5620 -1500 {lab=avdd}
N 5620 -1300 5660 -1300 {lab=avdd}
C {lab_pin.sym} 5660 -1300 0 1 {name=l69 sig_type=std_logic lab=avdd}
T {8 uA for the follower: pulls the 27 pF of unit
gates up fast enough; its size sets no ratio} 5780 -1320 0 0 0.2 0.2 {}
N 5620 -1270 5620 -1150 {lab=pf}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -1120 0 0 {name=PFC
l=1u
w=24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5580 -1120 0 0 {name=l70 sig_type=std_logic lab=vcp}
N 5620 -1120 5660 -1120 {lab=avdd}
C {lab_pin.sym} 5660 -1120 0 1 {name=l71 sig_type=std_logic lab=avdd}
T {cascode} 5780 -1140 0 0 0.2 0.2 {}
N 5620 -1090 5620 -900 {lab=vu}
N 5620 -900 5800 -900 {lab=vu}
C {lab_pin.sym} 5800 -900 0 1 {name=l72 sig_type=std_logic lab=vu}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -840 0 0 {name=MF
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5620 -870 5620 -900 {lab=vu}
N 5620 -840 5660 -840 {lab=vu}
N 5660 -840 5660 -900 {lab=vu}
N 5580 -840 5500 -840 {lab=vr}
C {lab_pin.sym} 5500 -840 0 0 {name=l73 sig_type=std_logic lab=vr}
N 5620 -810 5620 1500 {lab=vss}
T {follower, bulk on its source: drives the unit
gates, so the loop's dominant pole sits at vr} 5780 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 -1100 0 0 {name=CR
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
N 6400 -1130 6400 -1500 {lab=avdd}
N 6400 -1070 6400 -1000 {lab=vrz}
C {sg13g2_pr/rppd.sym} 6400 -970 0 0 {name=RZ
w=0.5e-6
l=300e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 6400 -1000 6400 -1000 {lab=vrz}
N 6400 -940 6400 -880 {lab=vr}
C {lab_pin.sym} 6400 -880 0 0 {name=l74 sig_type=std_logic lab=vr}
T {3 pF at vr and 156 kOhm for a zero: 65 deg of
phase margin at typical, 58 at fast} 6460 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 -1000 0 0 {name=PKS
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 7220 -1030 7220 -1500 {lab=avdd}
N 7220 -1000 7260 -1000 {lab=avdd}
C {lab_pin.sym} 7260 -1000 0 1 {name=l75 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 7180 -1000 0 0 {name=l76 sig_type=std_logic lab=vu}
T {senses the unit gates: 18 units' current
when vu is right} 7380 -1020 0 0 0.2 0.2 {}
N 7220 -970 7220 -700 {lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -640 0 0 {name=NKS
l=10u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 7220 -670 7220 -700 {lab=kick}
C {lab_pin.sym} 7180 -640 0 0 {name=l77 sig_type=std_logic lab=ibias}
N 7220 -640 7260 -640 {lab=vss}
C {lab_pin.sym} 7260 -640 0 1 {name=l78 sig_type=std_logic lab=vss}
N 7220 -610 7220 1500 {lab=vss}
T {5 units' worth from ibias: kick ends near
a third of the final unit current} 7380 -630 0 0 0.2 0.2 {}
N 7220 -700 7680 -700 {lab=kick}
N 7680 -700 7680 -560 {lab=kick}
C {lab_pin.sym} 7220 -700 0 0 {name=l79 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -560 0 0 {name=PK
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 7720 -590 7720 -660 {lab=vr}
C {lab_pin.sym} 7720 -660 0 1 {name=l80 sig_type=std_logic lab=vr}
N 7720 -560 7760 -560 {lab=avdd}
C {lab_pin.sym} 7760 -560 0 1 {name=l81 sig_type=std_logic lab=avdd}
N 7720 -530 7720 1500 {lab=vss}
T {pulls vr down while the units are still off
after ibias rises, and is off in operation} 7880 -580 0 0 0.2 0.2 {}
N -100 -1500 7800 -1500 {lab=avdd}
C {lab_pin.sym} -100 -1500 0 0 {name=l82 sig_type=std_logic lab=avdd}
N -100 1500 7800 1500 {lab=vss}
C {lab_pin.sym} -100 1500 0 0 {name=l83 sig_type=std_logic lab=vss}
C {code.sym} -560 -600 0 0 {name=nodesets only_toplevel=false value=".nodeset v(vu)=\{vdd-1.0\} v(vr)=\{vdd-1.7\} v(mid)=\{vdd/2\} v(lo)=\{vdd/2-0.04\} v(csn)=\{vdd/2-0.95\} v(csp)=\{vdd/2+1.0\}
.nodeset v(dna)=\{vdd-1.4\} v(op)=\{1.0\} v(dpb)=\{1.15\} v(ir1)=\{vdd\} v(ir2)=\{vdd\} v(ir3)=\{vdd\}
.nodeset v(pla1)=\{vdd\} v(pla2)=\{vdd\} v(pla3)=\{vdd\} v(pla4)=\{vdd\} v(plb1)=\{vdd\} v(plb2)=\{vdd\}
.nodeset v(plb3)=\{vdd\} v(plb4)=\{vdd\} v(pt1)=\{vdd\} v(pt2)=\{vdd\} v(pt3)=\{vdd\} v(pa1)=\{vdd/2+0.9\}
.nodeset v(pa2)=\{vdd/2+0.9\} v(pa3)=\{vdd/2+0.9\} v(pa4)=\{vdd/2+0.9\} v(pa5)=\{vdd/2+0.9\} v(pa6)=\{vdd/2+0.9\} v(pa7)=\{vdd/2+0.9\}
.nodeset v(pa8)=\{vdd/2+0.9\} v(pa9)=\{vdd/2+0.9\} v(pb1)=\{vdd/2+0.9\} v(pb2)=\{vdd/2+0.9\} v(pb3)=\{vdd/2+0.9\} v(pb4)=\{vdd/2+0.9\}
.nodeset v(pb5)=\{vdd/2+0.9\} v(pb6)=\{vdd/2+0.9\} v(pb7)=\{vdd/2+0.9\} v(pb8)=\{vdd/2+0.9\} v(pb9)=\{vdd/2+0.9\}"}
T {initial guesses for the operating point: without
them ngspice needs gmin stepping, about a minute} -580 -460 0 0 0.2 0.2 {}
