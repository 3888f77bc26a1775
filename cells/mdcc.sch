v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=x1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=x2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=b}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=z}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=en_h}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=en_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPB l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ib diode, 10 uA unit} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -200 0 0 {name=MPN l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -170 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 -200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 -230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one unit feeds the NMOS bias} 460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 0 {name=MNB l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 -200 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {NMOS bias diode, 10 uA} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -200 0 0 {name=MP1[1:0] l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -170 0 1 {name=l13 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1140 -200 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {two units, 20 uA} 1100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -200 0 0 {name=M1 l=1.5u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l17 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1460 -200 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 -170 0 1 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 1500 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {replica, one follower finger at 10 uA} 1420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RSH w=1u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1800 -170 0 1 {name=l22 sig_type=std_logic lab=gate}
T {40k, lifts the replica drain to the follower drain level} 1740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -200 0 0 {name=MKS l=1.5u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -230 0 1 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2100 -200 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2140 -170 0 1 {name=l25 sig_type=std_logic lab=shift}
C {lab_pin.sym} 2140 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {replica of M1, holds MNS drain at V(b)} 2060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -200 0 0 {name=MNS l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -230 0 1 {name=l27 sig_type=std_logic lab=shift}
C {lab_pin.sym} 2420 -200 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2460 -170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {shift current 10 uA} 2380 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MNR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 60 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 90 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l34 sig_type=std_logic lab=vss}
T {returns the replica current from b} 140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 60 0 0 {name=MP2[3:0] l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l35 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 500 60 0 0 {name=l36 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 60 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {four units, 40 uA, WL 240 um2} 460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 60 0 0 {name=MP5[3:0] l=3u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l39 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 820 60 0 0 {name=l40 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 60 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {four units, 40 uA, WL 240 um2} 780 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 60 0 0 {name=M2 l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l43 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1140 60 0 0 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1180 90 0 1 {name=l45 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1180 60 0 1 {name=l46 sig_type=std_logic lab=vss}
T {follower x1, moderate inversion, WL 90 um2} 1100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 60 0 0 {name=M5 l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l47 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1460 60 0 0 {name=l48 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 90 0 1 {name=l49 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1500 60 0 1 {name=l50 sig_type=std_logic lab=vss}
T {follower x2, moderate inversion, WL 90 um2} 1420 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 60 0 0 {name=ML1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 60 0 0 {name=l52 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 1820 90 0 1 {name=l53 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1820 60 0 1 {name=l54 sig_type=std_logic lab=vss}
T {level shift} 1740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 60 0 0 {name=ML2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 60 0 0 {name=l56 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 2140 90 0 1 {name=l57 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 2140 60 0 1 {name=l58 sig_type=std_logic lab=vss}
T {level shift} 2060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 60 0 0 {name=MNL1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l59 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 2420 60 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2460 90 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 60 0 1 {name=l62 sig_type=std_logic lab=vss}
T {10 uA} 2380 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MNL2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l63 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 180 320 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 350 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l66 sig_type=std_logic lab=vss}
T {10 uA} 140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=CC1 model=cap_cmim w=30u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l67 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 520 350 0 1 {name=l68 sig_type=std_logic lab=vss}
T {X loop dominant pole, 1.35 pF} 460 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CC2 model=cap_cmim w=30u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l69 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 840 350 0 1 {name=l70 sig_type=std_logic lab=vss}
T {X loop dominant pole, 1.35 pF} 780 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 320 0 0 {name=MS1 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 290 0 1 {name=l71 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1140 320 0 0 {name=l72 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1180 350 0 1 {name=l73 sig_type=std_logic lab=sdeg1}
C {lab_pin.sym} 1180 320 0 1 {name=l74 sig_type=std_logic lab=vss}
T {sink x1, 28 to 52 uA} 1100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 320 0 0 {name=RS1 w=2u l=57.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 290 0 1 {name=l75 sig_type=std_logic lab=sdeg1}
C {lab_pin.sym} 1480 350 0 1 {name=l76 sig_type=std_logic lab=vss}
T {7.5k, 0.3 V at 40 uA} 1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=MC1 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l77 sig_type=std_logic lab=copy1}
C {lab_pin.sym} 1780 320 0 0 {name=l78 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1820 350 0 1 {name=l79 sig_type=std_logic lab=cdeg1}
C {lab_pin.sym} 1820 320 0 1 {name=l80 sig_type=std_logic lab=vss}
T {copy of MS1} 1740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 320 0 0 {name=RC1 w=2u l=57.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l81 sig_type=std_logic lab=cdeg1}
C {lab_pin.sym} 2120 350 0 1 {name=l82 sig_type=std_logic lab=vss}
T {7.5k, matches RS1} 2060 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 320 0 0 {name=MK1 l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 290 0 1 {name=l83 sig_type=std_logic lab=z}
C {lab_pin.sym} 2420 320 0 0 {name=l84 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2460 350 0 1 {name=l85 sig_type=std_logic lab=copy1}
C {lab_pin.sym} 2460 320 0 1 {name=l86 sig_type=std_logic lab=vss}
T {holds copy1 at V(b)} 2380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 580 0 0 {name=MS2 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l87 sig_type=std_logic lab=x2}
C {lab_pin.sym} 180 580 0 0 {name=l88 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 220 610 0 1 {name=l89 sig_type=std_logic lab=sdeg2}
C {lab_pin.sym} 220 580 0 1 {name=l90 sig_type=std_logic lab=vss}
T {sink x2} 140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 580 0 0 {name=RS2 w=2u l=57.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 550 0 1 {name=l91 sig_type=std_logic lab=sdeg2}
C {lab_pin.sym} 520 610 0 1 {name=l92 sig_type=std_logic lab=vss}
T {7.5k} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 580 0 0 {name=MC2 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l93 sig_type=std_logic lab=copy2}
C {lab_pin.sym} 820 580 0 0 {name=l94 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 860 610 0 1 {name=l95 sig_type=std_logic lab=cdeg2}
C {lab_pin.sym} 860 580 0 1 {name=l96 sig_type=std_logic lab=vss}
T {copy of MS2} 780 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 580 0 0 {name=RC2 w=2u l=57.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 550 0 1 {name=l97 sig_type=std_logic lab=cdeg2}
C {lab_pin.sym} 1160 610 0 1 {name=l98 sig_type=std_logic lab=vss}
T {7.5k} 1100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 580 0 0 {name=MK2 l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 550 0 1 {name=l99 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1460 580 0 0 {name=l100 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 610 0 1 {name=l101 sig_type=std_logic lab=copy2}
C {lab_pin.sym} 1500 580 0 1 {name=l102 sig_type=std_logic lab=vss}
T {holds copy2 at V(b)} 1420 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 580 0 0 {name=RZ1 w=2u l=57.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 550 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 610 0 1 {name=l104 sig_type=std_logic lab=zdeg1}
T {7.5k} 1740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 580 0 0 {name=MZ1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 610 0 1 {name=l105 sig_type=std_logic lab=zcas1}
C {lab_pin.sym} 2100 580 0 0 {name=l106 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2140 550 0 1 {name=l107 sig_type=std_logic lab=zdeg1}
C {lab_pin.sym} 2140 580 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Z mirror input} 2060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 580 0 0 {name=MZC1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 610 0 1 {name=l109 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2420 580 0 0 {name=l110 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2460 550 0 1 {name=l111 sig_type=std_logic lab=zcas1}
C {lab_pin.sym} 2460 580 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 840 0 0 {name=RZ2 w=2u l=57.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 810 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 870 0 1 {name=l114 sig_type=std_logic lab=zdeg2}
T {7.5k} 140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=MZ2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l115 sig_type=std_logic lab=zcas2}
C {lab_pin.sym} 500 840 0 0 {name=l116 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 810 0 1 {name=l117 sig_type=std_logic lab=zdeg2}
C {lab_pin.sym} 540 840 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {Z mirror output} 460 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 840 0 0 {name=MZC2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l119 sig_type=std_logic lab=z}
C {lab_pin.sym} 820 840 0 0 {name=l120 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 860 810 0 1 {name=l121 sig_type=std_logic lab=zcas2}
C {lab_pin.sym} 860 840 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 840 0 0 {name=MPC l=8u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 870 0 1 {name=l123 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1140 840 0 0 {name=l124 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1180 810 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 840 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {Z cascode bias, about vdd - 1.7 V} 1100 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 840 0 0 {name=MNC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 810 0 1 {name=l127 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1460 840 0 0 {name=l128 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 870 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 840 0 1 {name=l130 sig_type=std_logic lab=vss}
T {10 uA} 1420 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 840 0 0 {name=MXP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l131 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1780 840 0 0 {name=l132 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1820 810 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 840 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {power-down, PMOS gates to vdd} 1740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 840 0 0 {name=MXP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 870 0 1 {name=l135 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2100 840 0 0 {name=l136 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2140 810 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 840 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 840 0 0 {name=MXP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 870 0 1 {name=l139 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2420 840 0 0 {name=l140 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2460 810 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 840 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MXN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l143 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 1100 0 0 {name=l144 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 220 1130 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l146 sig_type=std_logic lab=vss}
T {power-down, NMOS gates to vss} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MXN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l147 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 1100 0 0 {name=l148 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 540 1130 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1100 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=MXN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l151 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 820 1100 0 0 {name=l152 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 860 1130 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1100 0 0 {name=MXN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1070 0 1 {name=l155 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1140 1100 0 0 {name=l156 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1180 1130 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1100 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1100 0 0 {name=MXN5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 1 {name=l159 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1460 1100 0 0 {name=l160 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1500 1130 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1100 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=MXN6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l163 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 1780 1100 0 0 {name=l164 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1820 1130 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l166 sig_type=std_logic lab=vss}
