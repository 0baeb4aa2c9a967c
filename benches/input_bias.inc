* bias for input_stage from a 1 uA reference, with the devices and currents of bias_network
vavdd avdd 0 {vdd}
iref avdd vbn 1u
xmb vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* vbp: one NMOS unit pulls 1 uA through a PMOS tail unit
xnb vbp vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xpb vbp vbp avdd avdd sg13_hv_pmos w=3u l=2u ng=1 m=1

* vrn and vrp: 1 uA into the long diodes of bias_network (XNR3, XPR3)
xpr vrn vbp avdd avdd sg13_hv_pmos w=3u l=2u ng=1 m=1
xnr vrn vrn 0 0 sg13_hv_nmos w=1u l=8u ng=1 m=1
xnq vrp vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xpq vrp vrp avdd avdd sg13_hv_pmos w=1u l=3u ng=1 m=1
