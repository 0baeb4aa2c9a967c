v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down} -240 -520 0 0 0.4 0.4 {}
C {iopin.sym} -220 -360 0 1 {name=p1 lab=avdd}
C {iopin.sym} -220 -420 0 1 {name=p2 lab=dvdd}
C {iopin.sym} -220 120 0 1 {name=p3 lab=vss}
C {ipin.sym} -220 30 0 0 {name=p4 lab=en}
C {ipin.sym} -220 -270 0 0 {name=p5 lab=en_n}
C {ipin.sym} -220 -120 0 0 {name=p6 lab=a}
C {opin.sym} 2140 -120 0 0 {name=p7 lab=y}
N -220 -420 1400 -420 {lab=dvdd}
N 1400 -420 1780 -420 {lab=dvdd}
N -220 -360 20 -360 {lab=avdd}
N 20 -360 130 -360 {lab=avdd}
N 130 -360 580 -360 {lab=avdd}
N 580 -360 1020 -360 {lab=avdd}
N -220 120 20 120 {lab=vss}
N 20 120 130 120 {lab=vss}
N 130 120 1020 120 {lab=vss}
N 1020 120 1400 120 {lab=vss}
N 1400 120 1780 120 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -270 0 0 {name=M3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -300 20 -360 {lab=avdd}
N 20 -270 20 -300 {lab=avdd}
N -220 -270 -20 -270 {lab=en_n}
N 20 -240 20 -210 {lab=#net1}
T {header, off while en is low. Short
and wide so it hardly moves the threshold} 160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -180 130 -180 {lab=avdd}
N 130 -180 130 -360 {lab=avdd}
T {W 2u against 0.5u for M2 puts the
threshold at 1.59 V with avdd at 3.3 V} 160 -205 0 0 0.2 0.2 {}
N 20 -150 20 -120 {lab=x}
N 20 -120 20 -90 {lab=x}
N -20 -180 -20 -120 {lab=a}
N -20 -120 -20 -60 {lab=a}
N -220 -120 -20 -120 {lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=M2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -60 130 -60 {lab=vss}
N 130 -60 130 120 {lab=vss}
T {L 1u keeps the load on the amplifier
output and the 23 uA crossover
current small} 160 -85 0 0 0.2 0.2 {}
N 20 -30 20 0 {lab=#net2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 30 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -220 30 -20 30 {lab=en}
N 20 30 20 60 {lab=vss}
N 20 60 20 120 {lab=vss}
T {footer, off while en is low,
sized like M3} 160 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -270 0 0 {name=M5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 -300 580 -360 {lab=avdd}
N 580 -270 580 -300 {lab=avdd}
N 540 -270 500 -270 {lab=en}
C {lab_pin.sym} 500 -270 0 0 {name=l1 sig_type=std_logic lab=en}
N 580 -240 580 -120 {lab=x}
T {minimum size, holds x at avdd
while en is low, so y stays low} 690 -300 0 0 0.2 0.2 {}
N 20 -120 300 -120 {lab=x}
N 300 -120 580 -120 {lab=x}
N 580 -120 980 -120 {lab=x}
C {lab_wire.sym} 300 -120 0 0 {name=l2 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -180 0 0 {name=M8
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -210 1020 -360 {lab=avdd}
N 1020 -180 1020 -210 {lab=avdd}
T {avdd inverter, its only load is M6
and M7. L 2u keeps its crossover
current small while out sits near
the threshold} 1110 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=M9
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -60 1020 -30 {lab=vss}
N 1020 -30 1020 120 {lab=vss}
T {half the PMOS width} 1110 -40 0 0 0.2 0.2 {}
N 980 -180 980 -120 {lab=x}
N 980 -120 980 -60 {lab=x}
N 1020 -150 1020 -120 {lab=xb}
N 1020 -120 1020 -90 {lab=xb}
N 1020 -120 1200 -120 {lab=xb}
N 1200 -120 1360 -120 {lab=xb}
C {lab_wire.sym} 1200 -120 0 0 {name=l3 sig_type=std_logic lab=xb}
T {xb follows a and sits at 0 V while avdd
is absent, so after two dvdd inverters
y reads low then and the logic sees no
decision and no bias_ok} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -180 0 0 {name=M6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1400 -210 1400 -420 {lab=dvdd}
N 1400 -180 1400 -210 {lab=dvdd}
T {dvdd inverter, its gate may see avdd} 1490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -60 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1400 -60 1400 -30 {lab=vss}
N 1400 -30 1400 120 {lab=vss}
T {half the PMOS width} 1490 -40 0 0 0.2 0.2 {}
N 1360 -180 1360 -120 {lab=xb}
N 1360 -120 1360 -60 {lab=xb}
N 1400 -150 1400 -120 {lab=yb}
N 1400 -120 1400 -90 {lab=yb}
N 1400 -120 1580 -120 {lab=yb}
N 1580 -120 1740 -120 {lab=yb}
C {lab_wire.sym} 1580 -120 0 0 {name=l4 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -180 0 0 {name=M10
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1780 -210 1780 -420 {lab=dvdd}
N 1780 -180 1780 -210 {lab=dvdd}
T {output inverter, as M6: switches
a logic input in about 2 ns at
1.08 V. Thick oxide too, since thin
oxide here made every cold operating
point of the model bench need gmin
stepping} 1870 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -60 0 0 {name=M11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1780 -60 1780 -30 {lab=vss}
N 1780 -30 1780 120 {lab=vss}
T {half the PMOS width} 1870 -40 0 0 0.2 0.2 {}
N 1740 -180 1740 -120 {lab=yb}
N 1740 -120 1740 -60 {lab=yb}
N 1780 -150 1780 -120 {lab=y}
N 1780 -120 1780 -90 {lab=y}
N 1780 -120 2140 -120 {lab=y}
