v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tia} -600 -420 0 0 0.5 0.5 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=sum}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=vmid}
C {opin.sym} -600 -180 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=fb}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=en_h}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=en_hb}
T {Bias from ib (10 uA sunk by the bias block)} -260 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MPB l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -180 -300 0 1 {name=l3 lab=vdd}
T {ib diode, 10 uA} -260 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=MPC1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 200 -300 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 240 -270 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 240 -300 0 1 {name=l7 lab=vdd}
T {feeds class-AB N stack} 160 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=MPC2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 660 -270 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 660 -300 0 1 {name=l11 lab=vdd}
T {feeds nb diode} 580 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=MPC3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1080 -270 0 1 {name=l14 lab=vnc}
C {lab_pin.sym} 1080 -300 0 1 {name=l15 lab=vdd}
T {feeds vnc diode} 1000 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -300 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 1460 -300 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1500 -270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1500 -300 0 1 {name=l19 lab=vss}
T {sink reference} 1420 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -20 0 0 {name=MNS1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l20 lab=vbp}
C {lab_pin.sym} -220 -20 0 0 {name=l21 lab=nb}
C {lab_pin.sym} -180 10 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -180 -20 0 1 {name=l23 lab=vss}
T {feeds class-AB P stack} -260 30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -20 0 0 {name=MNS2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -50 0 1 {name=l24 lab=vpc}
C {lab_pin.sym} 200 -20 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 240 10 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 240 -20 0 1 {name=l27 lab=vss}
T {feeds vpc diode} 160 30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -20 0 0 {name=MNV l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -50 0 1 {name=l28 lab=vnc}
C {lab_pin.sym} 620 -20 0 0 {name=l29 lab=vnc}
C {lab_pin.sym} 660 10 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 660 -20 0 1 {name=l31 lab=vss}
T {W/L 1, Vgs above M9 plus a Vdsat} 580 30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -20 0 0 {name=MPV l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -50 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1040 -20 0 0 {name=l33 lab=vpc}
C {lab_pin.sym} 1080 10 0 1 {name=l34 lab=vpc}
C {lab_pin.sym} 1080 -20 0 1 {name=l35 lab=vdd}
T {W/L 1, Vsg above M5 plus a Vdsat} 1000 30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -20 0 0 {name=MNR1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -50 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 1460 -20 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 1500 10 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1500 -20 0 1 {name=l39 lab=vss}
T {MON / 15} 1420 30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 260 0 0 {name=MNR2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} -220 260 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} -180 290 0 1 {name=l42 lab=n1}
C {lab_pin.sym} -180 260 0 1 {name=l43 lab=vss}
T {MABN / 2} -260 310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 260 0 0 {name=MPR1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 200 260 0 0 {name=l45 lab=p1}
C {lab_pin.sym} 240 290 0 1 {name=l46 lab=p1}
C {lab_pin.sym} 240 260 0 1 {name=l47 lab=vdd}
T {MOP / 15} 160 310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=MPR2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l48 lab=p1}
C {lab_pin.sym} 620 260 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 660 290 0 1 {name=l50 lab=vbp}
C {lab_pin.sym} 660 260 0 1 {name=l51 lab=vdd}
T {MABP / 2} 580 310 0 0 0.22 0.22 {}
T {Folded cascode and class-AB control} -260 580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 660 0 0 {name=MNT l=2u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 630 0 1 {name=l52 lab=tail}
C {lab_pin.sym} -220 660 0 0 {name=l53 lab=nb}
C {lab_pin.sym} -180 690 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -180 660 0 1 {name=l55 lab=vss}
T {tail 60 uA, 6 x MNB} -260 710 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 660 0 0 {name=M1 l=1u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 630 0 1 {name=l56 lab=f1}
C {lab_pin.sym} 200 660 0 0 {name=l57 lab=sum}
C {lab_pin.sym} 240 690 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 240 660 0 1 {name=l59 lab=vss}
T {30 uA each, sets GBW with CCA, CCB} 160 710 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 660 0 0 {name=M2 l=1u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l60 lab=f2}
C {lab_pin.sym} 620 660 0 0 {name=l61 lab=vmid}
C {lab_pin.sym} 660 690 0 1 {name=l62 lab=tail}
C {lab_pin.sym} 660 660 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 660 0 0 {name=M3 l=1u w=35u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1040 660 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 1080 690 0 1 {name=l66 lab=f1}
C {lab_pin.sym} 1080 660 0 1 {name=l67 lab=vdd}
T {70 uA, 7 x MPB} 1000 710 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 660 0 0 {name=M4 l=1u w=35u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 630 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 1500 690 0 1 {name=l70 lab=f2}
C {lab_pin.sym} 1500 660 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 940 0 0 {name=M5 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 910 0 1 {name=l72 lab=f1}
C {lab_pin.sym} -220 940 0 0 {name=l73 lab=vpc}
C {lab_pin.sym} -180 970 0 1 {name=l74 lab=d5}
C {lab_pin.sym} -180 940 0 1 {name=l75 lab=vdd}
T {cascode, 40 uA} -260 990 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 940 0 0 {name=M6 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 910 0 1 {name=l76 lab=f2}
C {lab_pin.sym} 200 940 0 0 {name=l77 lab=vpc}
C {lab_pin.sym} 240 970 0 1 {name=l78 lab=a}
C {lab_pin.sym} 240 940 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 940 0 0 {name=MFP l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 910 0 1 {name=l80 lab=d5}
C {lab_pin.sym} 620 940 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 660 970 0 1 {name=l82 lab=d9}
C {lab_pin.sym} 660 940 0 1 {name=l83 lab=vdd}
T {floating source, copy of MABP} 580 990 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 940 0 0 {name=MFN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 910 0 1 {name=l84 lab=d5}
C {lab_pin.sym} 1040 940 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1080 970 0 1 {name=l86 lab=d9}
C {lab_pin.sym} 1080 940 0 1 {name=l87 lab=vss}
T {copy of MABN} 1000 990 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 940 0 0 {name=MABP l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 910 0 1 {name=l88 lab=a}
C {lab_pin.sym} 1460 940 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1500 970 0 1 {name=l90 lab=b}
C {lab_pin.sym} 1500 940 0 1 {name=l91 lab=vdd}
T {class-AB control, 20 uA, 2 x MPR2} 1420 990 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1220 0 0 {name=MABN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1190 0 1 {name=l92 lab=a}
C {lab_pin.sym} -220 1220 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} -180 1250 0 1 {name=l94 lab=b}
C {lab_pin.sym} -180 1220 0 1 {name=l95 lab=vss}
T {class-AB control, 20 uA, 2 x MNR2} -260 1270 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1220 0 0 {name=M9 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1190 0 1 {name=l96 lab=d9}
C {lab_pin.sym} 200 1220 0 0 {name=l97 lab=vnc}
C {lab_pin.sym} 240 1250 0 1 {name=l98 lab=s7}
C {lab_pin.sym} 240 1220 0 1 {name=l99 lab=vss}
T {cascode} 160 1270 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1220 0 0 {name=M10 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1190 0 1 {name=l100 lab=b}
C {lab_pin.sym} 620 1220 0 0 {name=l101 lab=vnc}
C {lab_pin.sym} 660 1250 0 1 {name=l102 lab=s8}
C {lab_pin.sym} 660 1220 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1220 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1190 0 1 {name=l104 lab=s7}
C {lab_pin.sym} 1040 1220 0 0 {name=l105 lab=d9}
C {lab_pin.sym} 1080 1250 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1080 1220 0 1 {name=l107 lab=vss}
T {summing mirror, 40 uA} 1000 1270 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1220 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1190 0 1 {name=l108 lab=s8}
C {lab_pin.sym} 1460 1220 0 0 {name=l109 lab=d9}
C {lab_pin.sym} 1500 1250 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1500 1220 0 1 {name=l111 lab=vss}
T {Output, compensation, feedback} -260 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1620 0 0 {name=MOP l=0.5u w=180u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1590 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -220 1620 0 0 {name=l113 lab=a}
C {lab_pin.sym} -180 1650 0 1 {name=l114 lab=out}
C {lab_pin.sym} -180 1620 0 1 {name=l115 lab=vdd}
T {Iq about 170 uA, 15 x MPR1} -260 1670 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1620 0 0 {name=MON l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1590 0 1 {name=l116 lab=out}
C {lab_pin.sym} 200 1620 0 0 {name=l117 lab=b}
C {lab_pin.sym} 240 1650 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 240 1620 0 1 {name=l119 lab=vss}
T {Iq about 170 uA, 15 x MNR1} 160 1670 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 640 1620 0 0 {name=CCA model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1590 0 1 {name=l120 lab=out}
C {lab_pin.sym} 640 1650 0 1 {name=l121 lab=f2}
T {0.8 pF into the folding node f2. Miller to a and b left 40 deg in the clamped loop} 580 1670 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1060 1620 0 0 {name=CCB model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l122 lab=out}
C {lab_pin.sym} 1060 1650 0 1 {name=l123 lab=s8}
T {0.8 pF into s8} 1000 1670 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1480 1620 0 0 {name=RF[15:0] w=2u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 1590 0 1 {name=l124 lab=fb,rf[1:15]}
C {lab_pin.sym} 1480 1650 0 1 {name=l125 lab=rf[1:15],sum}
T {R_F 200 kOhm, 16 x 12.5 kOhm} 1420 1670 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} -200 1900 0 0 {name=CF model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} -200 1870 0 1 {name=l126 lab=fb}
C {lab_pin.sym} -200 1930 0 1 {name=l127 lab=sum}
T {C_F 0.125 pF, R_F C_F pole near 6.4 MHz} -260 1950 0 0 0.22 0.22 {}
T {Power-down: PMOS lines to vdd, NMOS lines to vss} -260 2220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 2300 0 0 {name=MXIB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2270 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} -220 2300 0 0 {name=l129 lab=en_h}
C {lab_pin.sym} -180 2330 0 1 {name=l130 lab=ib}
C {lab_pin.sym} -180 2300 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2300 0 0 {name=MXPC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2270 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 200 2300 0 0 {name=l133 lab=en_h}
C {lab_pin.sym} 240 2330 0 1 {name=l134 lab=vpc}
C {lab_pin.sym} 240 2300 0 1 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2300 0 0 {name=MXBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2270 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 620 2300 0 0 {name=l137 lab=en_h}
C {lab_pin.sym} 660 2330 0 1 {name=l138 lab=vbp}
C {lab_pin.sym} 660 2300 0 1 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 2300 0 0 {name=MXP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2270 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1040 2300 0 0 {name=l141 lab=en_h}
C {lab_pin.sym} 1080 2330 0 1 {name=l142 lab=p1}
C {lab_pin.sym} 1080 2300 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 2300 0 0 {name=MXA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2270 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1460 2300 0 0 {name=l145 lab=en_h}
C {lab_pin.sym} 1500 2330 0 1 {name=l146 lab=a}
C {lab_pin.sym} 1500 2300 0 1 {name=l147 lab=vdd}
T {rails the output PMOS} 1420 2350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 2580 0 0 {name=MXNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2550 0 1 {name=l148 lab=nb}
C {lab_pin.sym} -220 2580 0 0 {name=l149 lab=en_hb}
C {lab_pin.sym} -180 2610 0 1 {name=l150 lab=vss}
C {lab_pin.sym} -180 2580 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2580 0 0 {name=MXNC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2550 0 1 {name=l152 lab=vnc}
C {lab_pin.sym} 200 2580 0 0 {name=l153 lab=en_hb}
C {lab_pin.sym} 240 2610 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 240 2580 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2580 0 0 {name=MXBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2550 0 1 {name=l156 lab=vbn}
C {lab_pin.sym} 620 2580 0 0 {name=l157 lab=en_hb}
C {lab_pin.sym} 660 2610 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 660 2580 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 2580 0 0 {name=MXN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2550 0 1 {name=l160 lab=n1}
C {lab_pin.sym} 1040 2580 0 0 {name=l161 lab=en_hb}
C {lab_pin.sym} 1080 2610 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1080 2580 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 2580 0 0 {name=MXD9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2550 0 1 {name=l164 lab=d9}
C {lab_pin.sym} 1460 2580 0 0 {name=l165 lab=en_hb}
C {lab_pin.sym} 1500 2610 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1500 2580 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 2860 0 0 {name=MXB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2830 0 1 {name=l168 lab=b}
C {lab_pin.sym} -220 2860 0 0 {name=l169 lab=en_hb}
C {lab_pin.sym} -180 2890 0 1 {name=l170 lab=vss}
C {lab_pin.sym} -180 2860 0 1 {name=l171 lab=vss}
T {rails the output NMOS} -260 2910 0 0 0.22 0.22 {}
