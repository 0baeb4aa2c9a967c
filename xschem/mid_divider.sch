v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mid_divider} -420 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 200 0 1 {name=p2 lab=vss}
C {opin.sym} 300 0 0 0 {name=p3 lab=mid}
N -400 -200 0 -200 {lab=avdd}
N -400 200 -200 200 {lab=vss}
N -200 200 0 200 {lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R1
w=0.5e-6
l=20.6e-6
model=rhigh
body=vss
spiceprefix=X
b=7
m=1
}
N 0 -130 0 -200 {lab=avdd}
T {8 segments of 20.6 um with 7 bends
give 550 kOhm, so 3 uA flows at 3.3 V} 170 -135 0 0 0.2 0.2 {}
N 0 -70 0 0 {lab=mid}
N 0 0 0 70 {lab=mid}
N 0 0 300 0 {lab=mid}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R2
w=0.5e-6
l=20.6e-6
model=rhigh
body=vss
spiceprefix=X
b=7
m=1
}
N 0 130 0 200 {lab=vss}
T {same as R1} 170 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N -200 70 -200 0 {lab=mid}
N -200 0 0 0 {lab=mid}
N -200 130 -200 200 {lab=vss}
T {about 2 pF against the divider's
275 kOhm, so a switch kick
decays with 0.55 us} -300 60 0 1 0.2 0.2 {}
