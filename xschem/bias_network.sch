v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_network (typed out by draw_bias_network.py)} 0 -2200 0 0 0.4 0.4 {}
C {iopin.sym} -300 -2100 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -2060 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -2020 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -1980 0 0 {name=p4 lab=vcn}
C {opin.sym} -300 -1940 0 0 {name=p5 lab=vbp}
C {opin.sym} -300 -1900 0 0 {name=p6 lab=vcp}
C {opin.sym} -300 -1860 0 0 {name=p7 lab=vrn}
C {opin.sym} -300 -1820 0 0 {name=p8 lab=vrp}
C {opin.sym} -300 -1780 0 0 {name=p9 lab=vabp}
C {opin.sym} -300 -1740 0 0 {name=p10 lab=vabn}
C {opin.sym} -300 -1700 0 0 {name=p11 lab=vqp}
C {opin.sym} -300 -1660 0 0 {name=p12 lab=vqn}
C {opin.sym} -300 -1620 0 0 {name=p13 lab=ifold}
C {opin.sym} -300 -1580 0 0 {name=p14 lab=bias_ok}
N 0 -1900 5460 -1900 {lab=avdd}
N 0 -580 5460 -580 {lab=vss}
C {lab_pin.sym} 0 -1900 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 0 -580 0 0 {name=l2 sig_type=std_logic lab=vss}
T {ibias input} 40 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -820 0 0 {name=MB2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -820 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -820 0 0 {name=l4 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 120 -850 0 1 {name=l5 sig_type=std_logic lab=ibias}
T {cascode,
keeps the input's Vds equal to the mirrors'} 160 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -700 0 0 {name=MB1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 120 -790 120 -730 {lab=nb1}
N 120 -700 120 -670 {lab=vss}
C {lab_pin.sym} 80 -700 0 0 {name=l6 sig_type=std_logic lab=ibias}
T {1 uA diode every NMOS mirror copies} 160 -720 0 0 0.2 0.2 {}
N 120 -670 120 -580 {lab=vss}
T {vcn} 460 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -1780 0 0 {name=PC1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 -1900 540 -1810 {lab=avdd}
N 540 -1780 540 -1810 {lab=avdd}
C {lab_pin.sym} 500 -1780 0 0 {name=l7 sig_type=std_logic lab=vbp}
T {1 uA from vbp} 580 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -1660 0 0 {name=PC2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 -1750 540 -1690 {lab=pc1}
C {lab_pin.sym} 540 -1660 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 500 -1660 0 0 {name=l9 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 540 -1630 0 1 {name=l10 sig_type=std_logic lab=vcn}
T {cascode} 580 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -700 0 0 {name=MB3
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -1630 540 -730 {lab=vcn}
N 540 -700 540 -670 {lab=vss}
N 500 -700 500 -745 {lab=vcn}
N 500 -745 540 -745 {lab=vcn}
T {dense diode:
Vgs one Vdsat above the cascodes' own,
so the folding sources keep about 0.1 V of margin} 580 -720 0 0 0.2 0.2 {}
N 540 -670 540 -580 {lab=vss}
T {vbp} 880 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -1780 0 0 {name=PB1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 960 -1900 960 -1810 {lab=avdd}
N 960 -1780 960 -1810 {lab=avdd}
C {lab_pin.sym} 920 -1780 0 0 {name=l11 sig_type=std_logic lab=vbp}
T {PMOS reference diode,
1 uA} 1000 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -1660 0 0 {name=PB2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 960 -1750 960 -1690 {lab=pb1}
C {lab_pin.sym} 960 -1660 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 920 -1660 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 960 -1630 0 1 {name=l14 sig_type=std_logic lab=vbp}
T {cascode of the diode} 1000 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -700 0 0 {name=NB1
l=2.3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 960 -1630 960 -730 {lab=vbp}
N 960 -700 960 -670 {lab=vss}
C {lab_pin.sym} 920 -700 0 0 {name=l15 sig_type=std_logic lab=ibias}
T {2.3u long so that it sinks 1 uA with its drain near avdd} 1000 -720 0 0 0.2 0.2 {}
N 960 -670 960 -580 {lab=vss}
T {vcp} 1300 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -1780 0 0 {name=PC3
l=1.9u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1380 -1900 1380 -1810 {lab=avdd}
N 1380 -1780 1380 -1810 {lab=avdd}
N 1340 -1780 1340 -1735 {lab=vcp}
N 1340 -1735 1380 -1735 {lab=vcp}
C {lab_pin.sym} 1380 -1750 0 1 {name=l16 sig_type=std_logic lab=vcp}
T {dense diode:
leaves the top mirror about 0.1 V above its Vdsat at fast} 1420 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -700 0 0 {name=NC1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1380 -1750 1380 -730 {lab=vcp}
N 1380 -700 1380 -670 {lab=vss}
C {lab_pin.sym} 1340 -700 0 0 {name=l17 sig_type=std_logic lab=ibias}
T {1 uA} 1420 -720 0 0 0.2 0.2 {}
N 1380 -670 1380 -580 {lab=vss}
T {vrn} 1720 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -1780 0 0 {name=PR1
l=2u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1800 -1900 1800 -1810 {lab=avdd}
N 1800 -1780 1800 -1810 {lab=avdd}
C {lab_pin.sym} 1760 -1780 0 0 {name=l18 sig_type=std_logic lab=vbp}
T {1 uA} 1840 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -1660 0 0 {name=PR2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1800 -1750 1800 -1690 {lab=pr1}
C {lab_pin.sym} 1800 -1660 0 1 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1760 -1660 0 0 {name=l20 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1800 -1630 0 1 {name=l21 sig_type=std_logic lab=vrn}
T {cascode} 1840 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -700 0 0 {name=NR3
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1800 -1630 1800 -730 {lab=vrn}
N 1800 -700 1800 -670 {lab=vss}
N 1760 -700 1760 -745 {lab=vrn}
N 1760 -745 1800 -745 {lab=vrn}
T {sets the NMOS pair's switch-over point} 1840 -720 0 0 0.2 0.2 {}
N 1800 -670 1800 -580 {lab=vss}
T {vrp} 2140 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1780 0 0 {name=PR3
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2220 -1900 2220 -1810 {lab=avdd}
N 2220 -1780 2220 -1810 {lab=avdd}
N 2180 -1780 2180 -1735 {lab=vrp}
N 2180 -1735 2220 -1735 {lab=vrp}
C {lab_pin.sym} 2220 -1750 0 1 {name=l22 sig_type=std_logic lab=vrp}
T {sets the PMOS pair's switch-over point} 2260 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -820 0 0 {name=NR2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2220 -1750 2220 -850 {lab=vrp}
C {lab_pin.sym} 2220 -820 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -820 0 0 {name=l24 sig_type=std_logic lab=vcn}
T {cascode} 2260 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -700 0 0 {name=NR1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2220 -790 2220 -730 {lab=nr1}
N 2220 -700 2220 -670 {lab=vss}
C {lab_pin.sym} 2180 -700 0 0 {name=l25 sig_type=std_logic lab=ibias}
T {1 uA} 2260 -720 0 0 0.2 0.2 {}
N 2220 -670 2220 -580 {lab=vss}
T {vabn} 2560 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -1780 0 0 {name=PA1
l=2u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2640 -1900 2640 -1810 {lab=avdd}
N 2640 -1780 2640 -1810 {lab=avdd}
C {lab_pin.sym} 2600 -1780 0 0 {name=l26 sig_type=std_logic lab=vbp}
T {2 uA} 2680 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -1660 0 0 {name=PA2
l=1u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2640 -1750 2640 -1690 {lab=pa1}
C {lab_pin.sym} 2640 -1660 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2600 -1660 0 0 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2640 -1630 0 1 {name=l29 sig_type=std_logic lab=vabn}
T {cascode} 2680 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -820 0 0 {name=NA2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 -1630 2640 -850 {lab=vabn}
C {lab_pin.sym} 2640 -820 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2600 -820 2600 -865 {lab=vabn}
N 2600 -865 2640 -865 {lab=vabn}
T {replica of MNAB at its density} 2680 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -700 0 0 {name=NA1
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 -790 2640 -730 {lab=abn}
N 2640 -700 2640 -670 {lab=vss}
N 2600 -700 2600 -745 {lab=abn}
N 2600 -745 2640 -745 {lab=abn}
T {replica of the output NMOS at its quiescent density} 2680 -720 0 0 0.2 0.2 {}
N 2640 -670 2640 -580 {lab=vss}
T {vabp} 2980 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -1780 0 0 {name=PA3
l=1u
w=2.67u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3060 -1900 3060 -1810 {lab=avdd}
N 3060 -1780 3060 -1810 {lab=avdd}
N 3020 -1780 3020 -1735 {lab=abp}
N 3020 -1735 3060 -1735 {lab=abp}
T {replica of the output PMOS (80u/1u at 60 uA)} 3100 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -1660 0 0 {name=PA4
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3060 -1750 3060 -1690 {lab=abp}
C {lab_pin.sym} 3060 -1660 0 1 {name=l31 sig_type=std_logic lab=avdd}
N 3020 -1660 3020 -1615 {lab=vabp}
N 3020 -1615 3060 -1615 {lab=vabp}
C {lab_pin.sym} 3060 -1630 0 1 {name=l32 sig_type=std_logic lab=vabp}
T {replica of MPAB at its density} 3100 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -820 0 0 {name=NA4
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3060 -1630 3060 -850 {lab=vabp}
C {lab_pin.sym} 3060 -820 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -820 0 0 {name=l34 sig_type=std_logic lab=vcn}
T {cascode} 3100 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -700 0 0 {name=NA3
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3060 -790 3060 -730 {lab=na3}
N 3060 -700 3060 -670 {lab=vss}
C {lab_pin.sym} 3020 -700 0 0 {name=l35 sig_type=std_logic lab=ibias}
T {2 uA} 3100 -720 0 0 0.2 0.2 {}
N 3060 -670 3060 -580 {lab=vss}
T {vqn} 3400 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -1780 0 0 {name=PQ1
l=2u
w=15u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3480 -1900 3480 -1810 {lab=avdd}
N 3480 -1780 3480 -1810 {lab=avdd}
C {lab_pin.sym} 3440 -1780 0 0 {name=l36 sig_type=std_logic lab=vbp}
T {5 uA,
stiff enough for the branch currents the reset pushes into it} 3520 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 -1660 0 0 {name=PQ2
l=1u
w=30u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3480 -1750 3480 -1690 {lab=pq1}
C {lab_pin.sym} 3480 -1660 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3440 -1660 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3480 -1630 0 1 {name=l39 sig_type=std_logic lab=vqn}
T {cascode} 3520 -1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 -700 0 0 {name=NQ3
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3480 -1630 3480 -730 {lab=vqn}
N 3480 -700 3480 -670 {lab=vss}
N 3440 -700 3440 -745 {lab=vqn}
N 3440 -745 3480 -745 {lab=vqn}
T {output NMOS at its quiescent density} 3520 -720 0 0 0.2 0.2 {}
N 3480 -670 3480 -580 {lab=vss}
T {vqp} 3820 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -1780 0 0 {name=PQ3
l=1u
w=6.67u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3900 -1900 3900 -1810 {lab=avdd}
N 3900 -1780 3900 -1810 {lab=avdd}
N 3860 -1780 3860 -1735 {lab=vqp}
N 3860 -1735 3900 -1735 {lab=vqp}
C {lab_pin.sym} 3900 -1750 0 1 {name=l40 sig_type=std_logic lab=vqp}
T {output PMOS at its quiescent density} 3940 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -820 0 0 {name=NQ2
l=1u
w=20u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3900 -1750 3900 -850 {lab=vqp}
C {lab_pin.sym} 3900 -820 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 -820 0 0 {name=l42 sig_type=std_logic lab=vcn}
T {cascode} 3940 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -700 0 0 {name=NQ1
l=2u
w=10u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3900 -790 3900 -730 {lab=nq1}
N 3900 -700 3900 -670 {lab=vss}
C {lab_pin.sym} 3860 -700 0 0 {name=l43 sig_type=std_logic lab=ibias}
T {5 uA} 3940 -720 0 0 0.2 0.2 {}
N 3900 -670 3900 -580 {lab=vss}
T {ifold} 4240 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -1780 0 0 {name=PF1
l=2u
w=9u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4320 -1900 4320 -1810 {lab=avdd}
N 4320 -1780 4320 -1810 {lab=avdd}
C {lab_pin.sym} 4280 -1780 0 0 {name=l44 sig_type=std_logic lab=vbp}
T {3 uA into the folding sources' diode} 4360 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -1660 0 0 {name=PF2
l=1u
w=18u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4320 -1750 4320 -1690 {lab=pf1}
C {lab_pin.sym} 4320 -1660 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4280 -1660 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4320 -1630 0 1 {name=l47 sig_type=std_logic lab=ifold}
T {cascode} 4360 -1680 0 0 0.2 0.2 {}
T {bias_ok} 4660 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1780 0 0 {name=PK1A
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1900 4740 -1810 {lab=avdd}
N 4740 -1780 4740 -1810 {lab=avdd}
C {lab_pin.sym} 4700 -1780 0 0 {name=l48 sig_type=std_logic lab=vss}
T {nine in series,
about 0.5 uA:
bias_ok rises once ibias passes it} 4780 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1660 0 0 {name=PK1B
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1750 4740 -1690 {lab=ok_1}
C {lab_pin.sym} 4740 -1660 0 1 {name=l49 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -1660 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1540 0 0 {name=PK1C
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1630 4740 -1570 {lab=ok_2}
C {lab_pin.sym} 4740 -1540 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -1540 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1420 0 0 {name=PK1D
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1510 4740 -1450 {lab=ok_3}
C {lab_pin.sym} 4740 -1420 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -1420 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1300 0 0 {name=PK1E
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1390 4740 -1330 {lab=ok_4}
C {lab_pin.sym} 4740 -1300 0 1 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -1300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1180 0 0 {name=PK1F
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1270 4740 -1210 {lab=ok_5}
C {lab_pin.sym} 4740 -1180 0 1 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -1180 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -1060 0 0 {name=PK1G
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1150 4740 -1090 {lab=ok_6}
C {lab_pin.sym} 4740 -1060 0 1 {name=l59 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -1060 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -940 0 0 {name=PK1H
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -1030 4740 -970 {lab=ok_7}
C {lab_pin.sym} 4740 -940 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -940 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4720 -820 0 0 {name=PK1I
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4740 -910 4740 -850 {lab=ok_8}
C {lab_pin.sym} 4740 -820 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4700 -820 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 -790 0 1 {name=l65 sig_type=std_logic lab=ok_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 4720 -700 0 0 {name=NK1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4740 -790 4740 -730 {lab=ok_n}
N 4740 -700 4740 -670 {lab=vss}
C {lab_pin.sym} 4700 -700 0 0 {name=l66 sig_type=std_logic lab=ibias}
T {1 uA against the stack} 4780 -720 0 0 0.2 0.2 {}
N 4740 -670 4740 -580 {lab=vss}
T {bias_ok buffer} 5080 -1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5140 -1780 0 0 {name=PK2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5160 -1900 5160 -1810 {lab=avdd}
N 5160 -1780 5160 -1810 {lab=avdd}
C {lab_pin.sym} 5120 -1780 0 0 {name=l67 sig_type=std_logic lab=ok_n}
C {lab_pin.sym} 5160 -1750 0 1 {name=l68 sig_type=std_logic lab=bias_ok}
T {inverter} 5200 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5140 -700 0 0 {name=NK2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5160 -1750 5160 -730 {lab=bias_ok}
N 5160 -700 5160 -670 {lab=vss}
C {lab_pin.sym} 5120 -700 0 0 {name=l69 sig_type=std_logic lab=ok_n}
T {inverter} 5200 -720 0 0 0.2 0.2 {}
N 5160 -670 5160 -580 {lab=vss}
