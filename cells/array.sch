v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Weight array: four channels, each a direct pair (in, gates wp/wn to x1/x2) and a swapped pair on the inverted input (inb, gates wn/wp to x1/x2).} -400 -320 0 0 0.4 0.4 {}
T {Each device is 12 units of W=3u L=8u in series: K about 4 uA/V2 at tt keeps the X current range small (R1), WL 288 um2 for matching, L under the model limit of 10u.} -400 -290 0 0 0.3 0.3 {}
T {Bulk at vss for every unit: the pairs share the substrate with the conveyor followers.} -400 -265 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=in1}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=in2}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=in3}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=in4}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=inb1}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=inb2}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=inb3}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=inb4}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=wp1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=wp2}
C {ipin.sym} -400 20 0 0 {name=p12 lab=wp3}
C {ipin.sym} -400 40 0 0 {name=p13 lab=wp4}
C {ipin.sym} -400 60 0 0 {name=p14 lab=wn1}
C {ipin.sym} -400 80 0 0 {name=p15 lab=wn2}
C {ipin.sym} -400 100 0 0 {name=p16 lab=wn3}
C {ipin.sym} -400 120 0 0 {name=p17 lab=wn4}
C {opin.sym} -400 140 0 0 {name=p18 lab=x1}
C {opin.sym} -400 160 0 0 {name=p19 lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA1P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=x1,a1p[1:11]}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a1p[1:11],in1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=wp1}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MA1N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=x2,a1n[1:11]}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=a1n[1:11],in1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=wn1}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MB1N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=x1,b1n[1:11]}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=b1n[1:11],inb1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=wn1}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MB1P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=x2,b1p[1:11]}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=b1p[1:11],inb1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=wp1}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MA2P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l16 lab=x1,a2p[1:11]}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=a2p[1:11],in2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=wp2}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MA2N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l20 lab=x2,a2n[1:11]}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=a2n[1:11],in2}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=wn2}
C {lab_pin.sym} 320 200 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MB2N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l24 lab=x1,b2n[1:11]}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=b2n[1:11],inb2}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=wn2}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MB2P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l28 lab=x2,b2p[1:11]}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=b2p[1:11],inb2}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=wp2}
C {lab_pin.sym} 920 200 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MA3P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l32 lab=x1,a3p[1:11]}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=a3p[1:11],in3}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=wp3}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MA3N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l36 lab=x2,a3n[1:11]}
C {lab_pin.sym} 320 430 0 1 {name=l37 lab=a3n[1:11],in3}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=wn3}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MB3N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l40 lab=x1,b3n[1:11]}
C {lab_pin.sym} 620 430 0 1 {name=l41 lab=b3n[1:11],inb3}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=wn3}
C {lab_pin.sym} 620 400 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MB3P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l44 lab=x2,b3p[1:11]}
C {lab_pin.sym} 920 430 0 1 {name=l45 lab=b3p[1:11],inb3}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=wp3}
C {lab_pin.sym} 920 400 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MA4P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l48 lab=x1,a4p[1:11]}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=a4p[1:11],in4}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=wp4}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MA4N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l52 lab=x2,a4n[1:11]}
C {lab_pin.sym} 320 630 0 1 {name=l53 lab=a4n[1:11],in4}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=wn4}
C {lab_pin.sym} 320 600 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MB4N[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l56 lab=x1,b4n[1:11]}
C {lab_pin.sym} 620 630 0 1 {name=l57 lab=b4n[1:11],inb4}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=wn4}
C {lab_pin.sym} 620 600 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MB4P[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l60 lab=x2,b4p[1:11]}
C {lab_pin.sym} 920 630 0 1 {name=l61 lab=b4p[1:11],inb4}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=wp4}
C {lab_pin.sym} 920 600 0 1 {name=l63 lab=vss}
