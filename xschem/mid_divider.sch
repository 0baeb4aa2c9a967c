v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mid_divider} -580 -440 0 0 0.4 0.4 {}
C {iopin.sym} -560 -240 0 0 {name=p1 lab=avdd}
C {iopin.sym} -560 -200 0 0 {name=p2 lab=vss}
C {opin.sym} -560 -160 0 0 {name=p3 lab=mid}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1
w=0.5e-6
l=20.6e-6
model=rhigh
body=vss
spiceprefix=X
b=7
m=1
}
N 0 -130 0 -160 {lab=avdd}
C {lab_pin.sym} 0 -160 0 1 {name=l1 sig_type=std_logic lab=avdd}
T {8 segments of 20.6 um with 7 bends give
550 kOhm, so 3 uA flows at 3.3 V} 160 -130 0 0 0.2 0.2 {}
N 0 -70 0 0 {lab=mid}
N 0 0 0 70 {lab=mid}
C {lab_pin.sym} 0 0 0 1 {name=l2 sig_type=std_logic lab=mid}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2
w=0.5e-6
l=20.6e-6
model=rhigh
body=vss
spiceprefix=X
b=7
m=1
}
N 0 130 0 160 {lab=vss}
C {lab_pin.sym} 0 160 0 1 {name=l3 sig_type=std_logic lab=vss}
T {same as R1} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 60 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 0 0 -240 0 {lab=mid}
N -240 0 -240 30 {lab=mid}
N -240 90 -240 160 {lab=vss}
N -240 160 0 160 {lab=vss}
T {about 2 pF against the divider's 275 kOhm,
so a switch kick decays with 0.55 us} -340 30 0 1 0.2 0.2 {}
