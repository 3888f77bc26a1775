v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {array} -420 -320 0 0 0.5 0.5 {}
T {channel i: direct pair on in_i (wp to x1, wn to x2) and swapped pair on inb_i (wn to x1, wp to x2)} -420 -240 0 0 0.25 0.25 {}
T {each device 12 units of W 3u, L 8u in series. K about 4 uA/V2 at tt keeps
the X current range small, WL 288 um2 for matching, L under the model's 10 um} 0 -160 0 0 0.2 0.2 {}
T {end units drawn apart so that the input and
X ends are wired, units 10 to 1 between them} 640 -160 0 0 0.2 0.2 {}
T {bulks at vss, the substrate
of the X followers} 760 60 0 0 0.2 0.2 {}
C {iopin.sym} 740 3190 1 0 {name=p1 lab=vss}
C {ipin.sym} -420 20 0 0 {name=p2 lab=in1}
C {ipin.sym} -420 820 0 0 {name=p3 lab=in2}
C {ipin.sym} -420 1620 0 0 {name=p4 lab=in3}
C {ipin.sym} -420 2420 0 0 {name=p5 lab=in4}
C {ipin.sym} -420 420 0 0 {name=p6 lab=inb1}
C {ipin.sym} -420 1220 0 0 {name=p7 lab=inb2}
C {ipin.sym} -420 2020 0 0 {name=p8 lab=inb3}
C {ipin.sym} -420 2820 0 0 {name=p9 lab=inb4}
C {ipin.sym} -420 -60 0 0 {name=p10 lab=wp1}
C {ipin.sym} -420 740 0 0 {name=p11 lab=wp2}
C {ipin.sym} -420 1540 0 0 {name=p12 lab=wp3}
C {ipin.sym} -420 2340 0 0 {name=p13 lab=wp4}
C {ipin.sym} -420 140 0 0 {name=p14 lab=wn1}
C {ipin.sym} -420 940 0 0 {name=p15 lab=wn2}
C {ipin.sym} -420 1740 0 0 {name=p16 lab=wn3}
C {ipin.sym} -420 2540 0 0 {name=p17 lab=wn4}
C {opin.sym} 1100 1520 0 0 {name=p18 lab=x1}
C {opin.sym} 1100 1560 0 0 {name=p19 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 1 0 {name=MA1P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 1 0 {name=MA1P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 1 0 {name=MA1P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 20 0 1 {name=l1 sig_type=std_logic lab=a1p[11]}
C {lab_pin.sym} 290 20 0 0 {name=l2 sig_type=std_logic lab=a1p[2:11]}
C {lab_pin.sym} 350 20 0 1 {name=l3 sig_type=std_logic lab=a1p[1:10]}
C {lab_pin.sym} 610 20 0 0 {name=l4 sig_type=std_logic lab=a1p[1]}
C {lab_pin.sym} 740 110 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 1 0 {name=MA1N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 1 0 {name=MA1N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 1 0 {name=MA1N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 220 0 1 {name=l6 sig_type=std_logic lab=a1n[11]}
C {lab_pin.sym} 290 220 0 0 {name=l7 sig_type=std_logic lab=a1n[2:11]}
C {lab_pin.sym} 350 220 0 1 {name=l8 sig_type=std_logic lab=a1n[1:10]}
C {lab_pin.sym} 610 220 0 0 {name=l9 sig_type=std_logic lab=a1n[1]}
C {lab_pin.sym} 740 310 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 1 0 {name=MB1N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 400 1 0 {name=MB1N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 1 0 {name=MB1N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 420 0 1 {name=l11 sig_type=std_logic lab=b1n[11]}
C {lab_pin.sym} 290 420 0 0 {name=l12 sig_type=std_logic lab=b1n[2:11]}
C {lab_pin.sym} 350 420 0 1 {name=l13 sig_type=std_logic lab=b1n[1:10]}
C {lab_pin.sym} 610 420 0 0 {name=l14 sig_type=std_logic lab=b1n[1]}
C {lab_pin.sym} 740 510 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 1 0 {name=MB1P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 1 0 {name=MB1P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 1 0 {name=MB1P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 620 0 1 {name=l16 sig_type=std_logic lab=b1p[11]}
C {lab_pin.sym} 290 620 0 0 {name=l17 sig_type=std_logic lab=b1p[2:11]}
C {lab_pin.sym} 350 620 0 1 {name=l18 sig_type=std_logic lab=b1p[1:10]}
C {lab_pin.sym} 610 620 0 0 {name=l19 sig_type=std_logic lab=b1p[1]}
C {lab_pin.sym} 740 710 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 1 0 {name=MA2P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 1 0 {name=MA2P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 1 0 {name=MA2P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 820 0 1 {name=l21 sig_type=std_logic lab=a2p[11]}
C {lab_pin.sym} 290 820 0 0 {name=l22 sig_type=std_logic lab=a2p[2:11]}
C {lab_pin.sym} 350 820 0 1 {name=l23 sig_type=std_logic lab=a2p[1:10]}
C {lab_pin.sym} 610 820 0 0 {name=l24 sig_type=std_logic lab=a2p[1]}
C {lab_pin.sym} 740 910 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 1 0 {name=MA2N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1000 1 0 {name=MA2N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 1 0 {name=MA2N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 1020 0 1 {name=l26 sig_type=std_logic lab=a2n[11]}
C {lab_pin.sym} 290 1020 0 0 {name=l27 sig_type=std_logic lab=a2n[2:11]}
C {lab_pin.sym} 350 1020 0 1 {name=l28 sig_type=std_logic lab=a2n[1:10]}
C {lab_pin.sym} 610 1020 0 0 {name=l29 sig_type=std_logic lab=a2n[1]}
C {lab_pin.sym} 740 1110 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 1 0 {name=MB2N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 1 0 {name=MB2N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 1 0 {name=MB2N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 1220 0 1 {name=l31 sig_type=std_logic lab=b2n[11]}
C {lab_pin.sym} 290 1220 0 0 {name=l32 sig_type=std_logic lab=b2n[2:11]}
C {lab_pin.sym} 350 1220 0 1 {name=l33 sig_type=std_logic lab=b2n[1:10]}
C {lab_pin.sym} 610 1220 0 0 {name=l34 sig_type=std_logic lab=b2n[1]}
C {lab_pin.sym} 740 1310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 1 0 {name=MB2P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1400 1 0 {name=MB2P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1400 1 0 {name=MB2P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 1420 0 1 {name=l36 sig_type=std_logic lab=b2p[11]}
C {lab_pin.sym} 290 1420 0 0 {name=l37 sig_type=std_logic lab=b2p[2:11]}
C {lab_pin.sym} 350 1420 0 1 {name=l38 sig_type=std_logic lab=b2p[1:10]}
C {lab_pin.sym} 610 1420 0 0 {name=l39 sig_type=std_logic lab=b2p[1]}
C {lab_pin.sym} 740 1510 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 1 0 {name=MA3P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1600 1 0 {name=MA3P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1600 1 0 {name=MA3P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 1620 0 1 {name=l41 sig_type=std_logic lab=a3p[11]}
C {lab_pin.sym} 290 1620 0 0 {name=l42 sig_type=std_logic lab=a3p[2:11]}
C {lab_pin.sym} 350 1620 0 1 {name=l43 sig_type=std_logic lab=a3p[1:10]}
C {lab_pin.sym} 610 1620 0 0 {name=l44 sig_type=std_logic lab=a3p[1]}
C {lab_pin.sym} 740 1710 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 1 0 {name=MA3N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1800 1 0 {name=MA3N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1800 1 0 {name=MA3N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 1820 0 1 {name=l46 sig_type=std_logic lab=a3n[11]}
C {lab_pin.sym} 290 1820 0 0 {name=l47 sig_type=std_logic lab=a3n[2:11]}
C {lab_pin.sym} 350 1820 0 1 {name=l48 sig_type=std_logic lab=a3n[1:10]}
C {lab_pin.sym} 610 1820 0 0 {name=l49 sig_type=std_logic lab=a3n[1]}
C {lab_pin.sym} 740 1910 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 1 0 {name=MB3N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2000 1 0 {name=MB3N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2000 1 0 {name=MB3N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 2020 0 1 {name=l51 sig_type=std_logic lab=b3n[11]}
C {lab_pin.sym} 290 2020 0 0 {name=l52 sig_type=std_logic lab=b3n[2:11]}
C {lab_pin.sym} 350 2020 0 1 {name=l53 sig_type=std_logic lab=b3n[1:10]}
C {lab_pin.sym} 610 2020 0 0 {name=l54 sig_type=std_logic lab=b3n[1]}
C {lab_pin.sym} 740 2110 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 1 0 {name=MB3P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2200 1 0 {name=MB3P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2200 1 0 {name=MB3P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 2220 0 1 {name=l56 sig_type=std_logic lab=b3p[11]}
C {lab_pin.sym} 290 2220 0 0 {name=l57 sig_type=std_logic lab=b3p[2:11]}
C {lab_pin.sym} 350 2220 0 1 {name=l58 sig_type=std_logic lab=b3p[1:10]}
C {lab_pin.sym} 610 2220 0 0 {name=l59 sig_type=std_logic lab=b3p[1]}
C {lab_pin.sym} 740 2310 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 1 0 {name=MA4P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2400 1 0 {name=MA4P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2400 1 0 {name=MA4P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 2420 0 1 {name=l61 sig_type=std_logic lab=a4p[11]}
C {lab_pin.sym} 290 2420 0 0 {name=l62 sig_type=std_logic lab=a4p[2:11]}
C {lab_pin.sym} 350 2420 0 1 {name=l63 sig_type=std_logic lab=a4p[1:10]}
C {lab_pin.sym} 610 2420 0 0 {name=l64 sig_type=std_logic lab=a4p[1]}
C {lab_pin.sym} 740 2510 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 1 0 {name=MA4N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2600 1 0 {name=MA4N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2600 1 0 {name=MA4N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 2620 0 1 {name=l66 sig_type=std_logic lab=a4n[11]}
C {lab_pin.sym} 290 2620 0 0 {name=l67 sig_type=std_logic lab=a4n[2:11]}
C {lab_pin.sym} 350 2620 0 1 {name=l68 sig_type=std_logic lab=a4n[1:10]}
C {lab_pin.sym} 610 2620 0 0 {name=l69 sig_type=std_logic lab=a4n[1]}
C {lab_pin.sym} 740 2710 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 1 0 {name=MB4N[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2800 1 0 {name=MB4N[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2800 1 0 {name=MB4N[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 2820 0 1 {name=l71 sig_type=std_logic lab=b4n[11]}
C {lab_pin.sym} 290 2820 0 0 {name=l72 sig_type=std_logic lab=b4n[2:11]}
C {lab_pin.sym} 350 2820 0 1 {name=l73 sig_type=std_logic lab=b4n[1:10]}
C {lab_pin.sym} 610 2820 0 0 {name=l74 sig_type=std_logic lab=b4n[1]}
C {lab_pin.sym} 740 2910 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 1 0 {name=MB4P[0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3000 1 0 {name=MB4P[10:1] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3000 1 0 {name=MB4P[11] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 3020 0 1 {name=l76 sig_type=std_logic lab=b4p[11]}
C {lab_pin.sym} 290 3020 0 0 {name=l77 sig_type=std_logic lab=b4p[2:11]}
C {lab_pin.sym} 350 3020 0 1 {name=l78 sig_type=std_logic lab=b4p[1:10]}
C {lab_pin.sym} 610 3020 0 0 {name=l79 sig_type=std_logic lab=b4p[1]}
C {lab_pin.sym} 740 3110 0 1 {name=l80 sig_type=std_logic lab=vss}
N 0 -60 0 -20 {}
N 320 -60 320 -20 {}
N 640 -60 640 -20 {}
N 0 20 0 110 {}
N 320 20 320 110 {}
N 640 20 640 110 {}
N 0 110 320 110 {lab=vss}
N 320 110 640 110 {lab=vss}
N 640 110 740 110 {lab=vss}
N 670 20 900 20 {lab=x1}
N -420 20 -120 20 {lab=in1}
N -120 20 -30 20 {lab=in1}
N -420 -60 -240 -60 {lab=wp1}
N -240 -60 0 -60 {lab=wp1}
N 0 -60 320 -60 {lab=wp1}
N 320 -60 640 -60 {lab=wp1}
N 0 140 0 180 {}
N 320 140 320 180 {}
N 640 140 640 180 {}
N 0 220 0 310 {}
N 320 220 320 310 {}
N 640 220 640 310 {}
N 0 310 320 310 {lab=vss}
N 320 310 640 310 {lab=vss}
N 640 310 740 310 {lab=vss}
N 670 220 960 220 {lab=x2}
N -120 20 -120 220 {lab=in1}
N -120 220 -30 220 {lab=in1}
N -420 140 -180 140 {lab=wn1}
N -180 140 0 140 {lab=wn1}
N 0 140 320 140 {lab=wn1}
N 320 140 640 140 {lab=wn1}
N 0 340 0 380 {}
N 320 340 320 380 {}
N 640 340 640 380 {}
N 0 420 0 510 {}
N 320 420 320 510 {}
N 640 420 640 510 {}
N 0 510 320 510 {lab=vss}
N 320 510 640 510 {lab=vss}
N 640 510 740 510 {lab=vss}
N 670 420 900 420 {lab=x1}
N -420 420 -120 420 {lab=inb1}
N -120 420 -30 420 {lab=inb1}
N -180 140 -180 340 {lab=wn1}
N -180 340 0 340 {lab=wn1}
N 0 340 320 340 {lab=wn1}
N 320 340 640 340 {lab=wn1}
N 0 540 0 580 {}
N 320 540 320 580 {}
N 640 540 640 580 {}
N 0 620 0 710 {}
N 320 620 320 710 {}
N 640 620 640 710 {}
N 0 710 320 710 {lab=vss}
N 320 710 640 710 {lab=vss}
N 640 710 740 710 {lab=vss}
N 670 620 960 620 {lab=x2}
N -120 420 -120 620 {lab=inb1}
N -120 620 -30 620 {lab=inb1}
N -240 -60 -240 540 {lab=wp1}
N -240 540 0 540 {lab=wp1}
N 0 540 320 540 {lab=wp1}
N 320 540 640 540 {lab=wp1}
N 0 740 0 780 {}
N 320 740 320 780 {}
N 640 740 640 780 {}
N 0 820 0 910 {}
N 320 820 320 910 {}
N 640 820 640 910 {}
N 0 910 320 910 {lab=vss}
N 320 910 640 910 {lab=vss}
N 640 910 740 910 {lab=vss}
N 670 820 900 820 {lab=x1}
N -420 820 -120 820 {lab=in2}
N -120 820 -30 820 {lab=in2}
N -420 740 -240 740 {lab=wp2}
N -240 740 0 740 {lab=wp2}
N 0 740 320 740 {lab=wp2}
N 320 740 640 740 {lab=wp2}
N 0 940 0 980 {}
N 320 940 320 980 {}
N 640 940 640 980 {}
N 0 1020 0 1110 {}
N 320 1020 320 1110 {}
N 640 1020 640 1110 {}
N 0 1110 320 1110 {lab=vss}
N 320 1110 640 1110 {lab=vss}
N 640 1110 740 1110 {lab=vss}
N 670 1020 960 1020 {lab=x2}
N -120 820 -120 1020 {lab=in2}
N -120 1020 -30 1020 {lab=in2}
N -420 940 -180 940 {lab=wn2}
N -180 940 0 940 {lab=wn2}
N 0 940 320 940 {lab=wn2}
N 320 940 640 940 {lab=wn2}
N 0 1140 0 1180 {}
N 320 1140 320 1180 {}
N 640 1140 640 1180 {}
N 0 1220 0 1310 {}
N 320 1220 320 1310 {}
N 640 1220 640 1310 {}
N 0 1310 320 1310 {lab=vss}
N 320 1310 640 1310 {lab=vss}
N 640 1310 740 1310 {lab=vss}
N 670 1220 900 1220 {lab=x1}
N -420 1220 -120 1220 {lab=inb2}
N -120 1220 -30 1220 {lab=inb2}
N -180 940 -180 1140 {lab=wn2}
N -180 1140 0 1140 {lab=wn2}
N 0 1140 320 1140 {lab=wn2}
N 320 1140 640 1140 {lab=wn2}
N 0 1340 0 1380 {}
N 320 1340 320 1380 {}
N 640 1340 640 1380 {}
N 0 1420 0 1510 {}
N 320 1420 320 1510 {}
N 640 1420 640 1510 {}
N 0 1510 320 1510 {lab=vss}
N 320 1510 640 1510 {lab=vss}
N 640 1510 740 1510 {lab=vss}
N 670 1420 960 1420 {lab=x2}
N -120 1220 -120 1420 {lab=inb2}
N -120 1420 -30 1420 {lab=inb2}
N -240 740 -240 1340 {lab=wp2}
N -240 1340 0 1340 {lab=wp2}
N 0 1340 320 1340 {lab=wp2}
N 320 1340 640 1340 {lab=wp2}
N 0 1540 0 1580 {}
N 320 1540 320 1580 {}
N 640 1540 640 1580 {}
N 0 1620 0 1710 {}
N 320 1620 320 1710 {}
N 640 1620 640 1710 {}
N 0 1710 320 1710 {lab=vss}
N 320 1710 640 1710 {lab=vss}
N 640 1710 740 1710 {lab=vss}
N 670 1620 900 1620 {lab=x1}
N -420 1620 -120 1620 {lab=in3}
N -120 1620 -30 1620 {lab=in3}
N -420 1540 -240 1540 {lab=wp3}
N -240 1540 0 1540 {lab=wp3}
N 0 1540 320 1540 {lab=wp3}
N 320 1540 640 1540 {lab=wp3}
N 0 1740 0 1780 {}
N 320 1740 320 1780 {}
N 640 1740 640 1780 {}
N 0 1820 0 1910 {}
N 320 1820 320 1910 {}
N 640 1820 640 1910 {}
N 0 1910 320 1910 {lab=vss}
N 320 1910 640 1910 {lab=vss}
N 640 1910 740 1910 {lab=vss}
N 670 1820 960 1820 {lab=x2}
N -120 1620 -120 1820 {lab=in3}
N -120 1820 -30 1820 {lab=in3}
N -420 1740 -180 1740 {lab=wn3}
N -180 1740 0 1740 {lab=wn3}
N 0 1740 320 1740 {lab=wn3}
N 320 1740 640 1740 {lab=wn3}
N 0 1940 0 1980 {}
N 320 1940 320 1980 {}
N 640 1940 640 1980 {}
N 0 2020 0 2110 {}
N 320 2020 320 2110 {}
N 640 2020 640 2110 {}
N 0 2110 320 2110 {lab=vss}
N 320 2110 640 2110 {lab=vss}
N 640 2110 740 2110 {lab=vss}
N 670 2020 900 2020 {lab=x1}
N -420 2020 -120 2020 {lab=inb3}
N -120 2020 -30 2020 {lab=inb3}
N -180 1740 -180 1940 {lab=wn3}
N -180 1940 0 1940 {lab=wn3}
N 0 1940 320 1940 {lab=wn3}
N 320 1940 640 1940 {lab=wn3}
N 0 2140 0 2180 {}
N 320 2140 320 2180 {}
N 640 2140 640 2180 {}
N 0 2220 0 2310 {}
N 320 2220 320 2310 {}
N 640 2220 640 2310 {}
N 0 2310 320 2310 {lab=vss}
N 320 2310 640 2310 {lab=vss}
N 640 2310 740 2310 {lab=vss}
N 670 2220 960 2220 {lab=x2}
N -120 2020 -120 2220 {lab=inb3}
N -120 2220 -30 2220 {lab=inb3}
N -240 1540 -240 2140 {lab=wp3}
N -240 2140 0 2140 {lab=wp3}
N 0 2140 320 2140 {lab=wp3}
N 320 2140 640 2140 {lab=wp3}
N 0 2340 0 2380 {}
N 320 2340 320 2380 {}
N 640 2340 640 2380 {}
N 0 2420 0 2510 {}
N 320 2420 320 2510 {}
N 640 2420 640 2510 {}
N 0 2510 320 2510 {lab=vss}
N 320 2510 640 2510 {lab=vss}
N 640 2510 740 2510 {lab=vss}
N 670 2420 900 2420 {lab=x1}
N -420 2420 -120 2420 {lab=in4}
N -120 2420 -30 2420 {lab=in4}
N -420 2340 -240 2340 {lab=wp4}
N -240 2340 0 2340 {lab=wp4}
N 0 2340 320 2340 {lab=wp4}
N 320 2340 640 2340 {lab=wp4}
N 0 2540 0 2580 {}
N 320 2540 320 2580 {}
N 640 2540 640 2580 {}
N 0 2620 0 2710 {}
N 320 2620 320 2710 {}
N 640 2620 640 2710 {}
N 0 2710 320 2710 {lab=vss}
N 320 2710 640 2710 {lab=vss}
N 640 2710 740 2710 {lab=vss}
N 670 2620 960 2620 {lab=x2}
N -120 2420 -120 2620 {lab=in4}
N -120 2620 -30 2620 {lab=in4}
N -420 2540 -180 2540 {lab=wn4}
N -180 2540 0 2540 {lab=wn4}
N 0 2540 320 2540 {lab=wn4}
N 320 2540 640 2540 {lab=wn4}
N 0 2740 0 2780 {}
N 320 2740 320 2780 {}
N 640 2740 640 2780 {}
N 0 2820 0 2910 {}
N 320 2820 320 2910 {}
N 640 2820 640 2910 {}
N 0 2910 320 2910 {lab=vss}
N 320 2910 640 2910 {lab=vss}
N 640 2910 740 2910 {lab=vss}
N 670 2820 900 2820 {lab=x1}
N -420 2820 -120 2820 {lab=inb4}
N -120 2820 -30 2820 {lab=inb4}
N -180 2540 -180 2740 {lab=wn4}
N -180 2740 0 2740 {lab=wn4}
N 0 2740 320 2740 {lab=wn4}
N 320 2740 640 2740 {lab=wn4}
N 0 2940 0 2980 {}
N 320 2940 320 2980 {}
N 640 2940 640 2980 {}
N 0 3020 0 3110 {}
N 320 3020 320 3110 {}
N 640 3020 640 3110 {}
N 0 3110 320 3110 {lab=vss}
N 320 3110 640 3110 {lab=vss}
N 640 3110 740 3110 {lab=vss}
N 670 3020 960 3020 {lab=x2}
N -120 2820 -120 3020 {lab=inb4}
N -120 3020 -30 3020 {lab=inb4}
N -240 2340 -240 2940 {lab=wp4}
N -240 2940 0 2940 {lab=wp4}
N 0 2940 320 2940 {lab=wp4}
N 320 2940 640 2940 {lab=wp4}
N 900 20 900 420 {lab=x1}
N 900 420 900 820 {lab=x1}
N 900 820 900 1220 {lab=x1}
N 900 1220 900 1520 {lab=x1}
N 900 1520 900 1620 {lab=x1}
N 900 1620 900 2020 {lab=x1}
N 900 2020 900 2420 {lab=x1}
N 900 2420 900 2820 {lab=x1}
N 960 220 960 620 {lab=x2}
N 960 620 960 1020 {lab=x2}
N 960 1020 960 1420 {lab=x2}
N 960 1420 960 1560 {lab=x2}
N 960 1560 960 1820 {lab=x2}
N 960 1820 960 2220 {lab=x2}
N 960 2220 960 2620 {lab=x2}
N 960 2620 960 3020 {lab=x2}
N 900 1520 1100 1520 {lab=x1}
N 960 1560 1100 1560 {lab=x2}
N 740 3110 740 3190 {lab=vss}
