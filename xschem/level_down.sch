v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down} -580 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -320 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -560 -280 0 0 {name=p3 lab=vss}
C {ipin.sym} -560 -240 0 0 {name=p4 lab=en}
C {ipin.sym} -560 -200 0 0 {name=p5 lab=en_n}
C {ipin.sym} -560 -160 0 0 {name=p6 lab=a}
C {opin.sym} -560 -120 0 0 {name=p7 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=M3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -320 20 -350 {lab=avdd}
N 20 -350 20 -380 {lab=avdd}
C {lab_pin.sym} 20 -380 0 1 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=en_n}
N 20 -290 20 -260 {lab=head}
N 20 -260 20 -230 {lab=head}
C {lab_pin.sym} 20 -260 0 1 {name=l3 sig_type=std_logic lab=head}
T {header, off while en is low. Short and
wide so it hardly moves the threshold} 160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -200 100 -200 {lab=avdd}
C {lab_pin.sym} 100 -200 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {W 2u against 0.5u for M2 puts the
threshold at 1.64 V with avdd at 3.3 V} 160 -230 0 0 0.2 0.2 {}
N 20 -170 20 -120 {lab=x}
N 20 -120 20 -70 {lab=x}
C {lab_pin.sym} 20 -120 0 1 {name=l5 sig_type=std_logic lab=x}
N -20 -200 -20 -120 {lab=a}
N -20 -120 -20 -40 {lab=a}
C {lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -40 100 -40 {lab=vss}
C {lab_pin.sym} 100 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
T {L 1u keeps the load on the amplifier output
and the 23 uA crossover current small} 160 -70 0 0 0.2 0.2 {}
N 20 -10 20 20 {lab=foot}
N 20 20 20 50 {lab=foot}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 80 0 0 {name=l9 sig_type=std_logic lab=en}
N 20 80 20 110 {lab=vss}
N 20 110 20 140 {lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {footer, off while en is low. Sized like M3} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=M5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 -200 520 -230 {lab=avdd}
N 520 -230 520 -260 {lab=avdd}
C {lab_pin.sym} 520 -260 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 480 -200 0 0 {name=l12 sig_type=std_logic lab=en}
N 520 -170 520 -120 {lab=x}
T {minimum size, holds x at avdd while en
is low, so y stays low} 630 -230 0 0 0.2 0.2 {}
N 20 -120 520 -120 {lab=x}
N 520 -120 880 -120 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -200 920 -230 {lab=dvdd}
N 920 -230 920 -260 {lab=dvdd}
C {lab_pin.sym} 920 -260 0 1 {name=l13 sig_type=std_logic lab=dvdd}
T {dvdd inverter, its gate may see avdd.
Switches a logic input in about 2 ns at
1.08 V} 1030 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -40 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 -40 920 -10 {lab=vss}
N 920 -10 920 20 {lab=vss}
C {lab_pin.sym} 920 20 0 1 {name=l14 sig_type=std_logic lab=vss}
T {half the PMOS width} 1030 -70 0 0 0.2 0.2 {}
N 880 -200 880 -120 {lab=x}
N 880 -120 880 -40 {lab=x}
N 920 -170 920 -120 {lab=y}
N 920 -120 920 -70 {lab=y}
N 920 -120 1000 -120 {lab=y}
C {lab_pin.sym} 1000 -120 0 1 {name=l15 sig_type=std_logic lab=y}
