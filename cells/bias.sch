v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=en_h}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=en_hb}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=ib_mdcc}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=ib_tia}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=ib_inv1}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=ib_inv2}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=ib_inv3}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=ib_inv4}
C {iopin.sym} -300 -180 0 0 {name=p12 lab=ib_half1}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=ib_half2}
C {iopin.sym} -300 -140 0 0 {name=p14 lab=ib_half3}
C {iopin.sym} -300 -120 0 0 {name=p15 lab=ib_half4}
T {beta multiplier} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {PMOS mirror, Vov about 0.3 V} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=nb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=n1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {unit W/L 8, same as every sink} 120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M1C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=nb}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=nc}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
T {cascode, so M1 sees the sinks' Vds} 120 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=n2}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=rb}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {K = 4, gm(M1) = 1/R_B} 120 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M2C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=pb}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=nc}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=n2}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RB w=2u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 1 {name=l25 lab=rb}
C {lab_pin.sym} 0 990 0 1 {name=l26 lab=vss}
T {R_B sets 10 uA at tt} 120 940 0 0 0.2 0.2 {}
T {cascode bias} 380 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l27 lab=nc}
C {lab_pin.sym} 400 0 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 440 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l30 lab=vdd}
T {5 uA for the cascode line} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=MC l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l31 lab=nc}
C {lab_pin.sym} 400 160 0 0 {name=l32 lab=nc}
C {lab_pin.sym} 440 190 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l34 lab=vss}
T {long diode, leaves about 0.34 V on the sink bottoms} 540 140 0 0 0.2 0.2 {}
T {start-up} 800 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=en_hb}
C {lab_pin.sym} 860 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l38 lab=vdd}
T {weak pull-up, loses to MS3 once the core runs} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 820 160 0 0 {name=l40 lab=en_hb}
C {lab_pin.sym} 860 130 0 1 {name=l41 lab=s1}
C {lab_pin.sym} 860 160 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=MS3 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l43 lab=sn}
C {lab_pin.sym} 820 320 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 860 350 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 860 320 0 1 {name=l46 lab=vss}
T {sense: core up pulls sn low} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MS4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l47 lab=pb}
C {lab_pin.sym} 820 480 0 0 {name=l48 lab=sn}
C {lab_pin.sym} 860 510 0 1 {name=l49 lab=si}
C {lab_pin.sym} 860 480 0 1 {name=l50 lab=vss}
T {injector, long to limit the kick} 960 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MS5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l51 lab=si}
C {lab_pin.sym} 820 640 0 0 {name=l52 lab=en_h}
C {lab_pin.sym} 860 670 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l54 lab=vss}
T {series switch on en_h} 960 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MS6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=en_hb}
C {lab_pin.sym} 860 830 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l58 lab=vss}
T {holds sense off in power-down} 960 780 0 0 0.2 0.2 {}
T {power-down} 1220 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 1240 0 0 0 {name=l60 lab=en_h}
C {lab_pin.sym} 1280 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l62 lab=vdd}
T {PMOS line to vdd} 1380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l63 lab=nb}
C {lab_pin.sym} 1240 160 0 0 {name=l64 lab=en_hb}
C {lab_pin.sym} 1280 190 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1280 160 0 1 {name=l66 lab=vss}
T {NMOS lines to vss} 1380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l67 lab=nc}
C {lab_pin.sym} 1240 320 0 0 {name=l68 lab=en_hb}
C {lab_pin.sym} 1280 350 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 480 0 0 {name=MN3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l71 lab=iref}
C {lab_pin.sym} 1240 480 0 0 {name=l72 lab=en_hb}
C {lab_pin.sym} 1280 510 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1280 480 0 1 {name=l74 lab=vss}
T {takes iref in power-down} 1380 460 0 0 0.2 0.2 {}
T {iref mirror} 1640 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MR l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l75 lab=r1}
C {lab_pin.sym} 1660 0 0 0 {name=l76 lab=iref}
C {lab_pin.sym} 1700 30 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l78 lab=vss}
T {iref diode, same unit as the sinks} 1800 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 160 0 0 {name=MRC l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l79 lab=iref}
C {lab_pin.sym} 1660 160 0 0 {name=l80 lab=nc}
C {lab_pin.sym} 1700 190 0 1 {name=l81 lab=r1}
C {lab_pin.sym} 1700 160 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=MK0 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l83 lab=k0}
C {lab_pin.sym} 1660 320 0 0 {name=l84 lab=iref}
C {lab_pin.sym} 1700 350 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l86 lab=vss}
T {ib_mdcc follows iref 1:1} 1800 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 480 0 0 {name=MK0C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l87 lab=ib_mdcc}
C {lab_pin.sym} 1660 480 0 0 {name=l88 lab=nc}
C {lab_pin.sym} 1700 510 0 1 {name=l89 lab=k0}
C {lab_pin.sym} 1700 480 0 1 {name=l90 lab=vss}
T {sinks} 2060 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MK1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l91 lab=k1}
C {lab_pin.sym} 2080 0 0 0 {name=l92 lab=nb}
C {lab_pin.sym} 2120 30 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l94 lab=vss}
T {10 uA sink} 2220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MK1C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l95 lab=ib_tia}
C {lab_pin.sym} 2080 160 0 0 {name=l96 lab=nc}
C {lab_pin.sym} 2120 190 0 1 {name=l97 lab=k1}
C {lab_pin.sym} 2120 160 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=MK2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l99 lab=k2}
C {lab_pin.sym} 2080 320 0 0 {name=l100 lab=nb}
C {lab_pin.sym} 2120 350 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 480 0 0 {name=MK2C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l103 lab=ib_inv1}
C {lab_pin.sym} 2080 480 0 0 {name=l104 lab=nc}
C {lab_pin.sym} 2120 510 0 1 {name=l105 lab=k2}
C {lab_pin.sym} 2120 480 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 640 0 0 {name=MK3 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l107 lab=k3}
C {lab_pin.sym} 2080 640 0 0 {name=l108 lab=nb}
C {lab_pin.sym} 2120 670 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2120 640 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MK3C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l111 lab=ib_inv2}
C {lab_pin.sym} 2080 800 0 0 {name=l112 lab=nc}
C {lab_pin.sym} 2120 830 0 1 {name=l113 lab=k3}
C {lab_pin.sym} 2120 800 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 960 0 0 {name=MK4 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l115 lab=k4}
C {lab_pin.sym} 2080 960 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 2120 990 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2120 960 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1120 0 0 {name=MK4C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 1 {name=l119 lab=ib_inv3}
C {lab_pin.sym} 2080 1120 0 0 {name=l120 lab=nc}
C {lab_pin.sym} 2120 1150 0 1 {name=l121 lab=k4}
C {lab_pin.sym} 2120 1120 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1280 0 0 {name=MK5 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l123 lab=k5}
C {lab_pin.sym} 2080 1280 0 0 {name=l124 lab=nb}
C {lab_pin.sym} 2120 1310 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2120 1280 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1440 0 0 {name=MK5C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l127 lab=ib_inv4}
C {lab_pin.sym} 2080 1440 0 0 {name=l128 lab=nc}
C {lab_pin.sym} 2120 1470 0 1 {name=l129 lab=k5}
C {lab_pin.sym} 2120 1440 0 1 {name=l130 lab=vss}
T {sinks for the half-gain buffers, copies of the ones above} 1900 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1640 0 0 {name=MK6 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1610 0 1 {name=l300 lab=k6}
C {lab_pin.sym} 2080 1640 0 0 {name=l301 lab=nb}
C {lab_pin.sym} 2120 1670 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 2120 1640 0 1 {name=l303 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MK6C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l304 lab=ib_half1}
C {lab_pin.sym} 2080 1800 0 0 {name=l305 lab=nc}
C {lab_pin.sym} 2120 1830 0 1 {name=l306 lab=k6}
C {lab_pin.sym} 2120 1800 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1960 0 0 {name=MK7 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1930 0 1 {name=l308 lab=k7}
C {lab_pin.sym} 2080 1960 0 0 {name=l309 lab=nb}
C {lab_pin.sym} 2120 1990 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2120 1960 0 1 {name=l311 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2120 0 0 {name=MK7C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2090 0 1 {name=l312 lab=ib_half2}
C {lab_pin.sym} 2080 2120 0 0 {name=l313 lab=nc}
C {lab_pin.sym} 2120 2150 0 1 {name=l314 lab=k7}
C {lab_pin.sym} 2120 2120 0 1 {name=l315 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2280 0 0 {name=MK8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 1 {name=l316 lab=k8}
C {lab_pin.sym} 2080 2280 0 0 {name=l317 lab=nb}
C {lab_pin.sym} 2120 2310 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 2120 2280 0 1 {name=l319 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2440 0 0 {name=MK8C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2410 0 1 {name=l320 lab=ib_half3}
C {lab_pin.sym} 2080 2440 0 0 {name=l321 lab=nc}
C {lab_pin.sym} 2120 2470 0 1 {name=l322 lab=k8}
C {lab_pin.sym} 2120 2440 0 1 {name=l323 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=MK9 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l324 lab=k9}
C {lab_pin.sym} 2080 2600 0 0 {name=l325 lab=nb}
C {lab_pin.sym} 2120 2630 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l327 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2760 0 0 {name=MK9C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2730 0 1 {name=l328 lab=ib_half4}
C {lab_pin.sym} 2080 2760 0 0 {name=l329 lab=nc}
C {lab_pin.sym} 2120 2790 0 1 {name=l330 lab=k9}
C {lab_pin.sym} 2120 2760 0 1 {name=l331 lab=vss}
