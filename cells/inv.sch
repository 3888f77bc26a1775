v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=vb}
C {opin.sym} -300 -320 0 1 {name=p5 lab=out}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=ib}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=en_h}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=en_hb}
T {Rin and Rf} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RI0 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ri1}
T {Rin = Rf = 100 kOhm, four 25 kOhm units each for interdigitation} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RI1 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=ri1}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=ri2}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RI2 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=ri2}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=ri3}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RI3 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 1 {name=l7 lab=ri3}
C {lab_pin.sym} 0 510 0 1 {name=l8 lab=neg}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RF0 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 1 {name=l9 lab=neg}
C {lab_pin.sym} 0 670 0 1 {name=l10 lab=rf1}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RF1 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l11 lab=rf1}
C {lab_pin.sym} 0 830 0 1 {name=l12 lab=rf2}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RF2 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 1 {name=l13 lab=rf2}
C {lab_pin.sym} 0 990 0 1 {name=l14 lab=rf3}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=RF3 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 1 {name=l15 lab=rf3}
C {lab_pin.sym} 0 1150 0 1 {name=l16 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 1280 0 0 {name=CI model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l17 lab=in}
C {lab_pin.sym} 0 1310 0 1 {name=l18 lab=neg}
T {equal caps across Rin and Rf cancel the resistors' own substrate lag} 120 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CF model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l19 lab=neg}
C {lab_pin.sym} 0 1470 0 1 {name=l20 lab=out}
T {bias} 380 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MB l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 440 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l24 lab=vdd}
T {10 uA into the diode, 2 um units} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=MT l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 400 160 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 440 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 440 160 0 1 {name=l28 lab=vdd}
T {tail 6 uA} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=ML l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l29 lab=out}
C {lab_pin.sym} 400 320 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 320 0 1 {name=l32 lab=vdd}
T {class A, 20 uA covers Rf and the pair's 6 uA} 540 300 0 0 0.2 0.2 {}
T {op-amp} 800 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l33 lab=o1m}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=neg}
C {lab_pin.sym} 860 -30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l36 lab=vdd}
T {PMOS pair for the 0.8 V input level} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 820 160 0 0 {name=l38 lab=vb}
C {lab_pin.sym} 860 130 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 860 160 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=M3 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l41 lab=o1m}
C {lab_pin.sym} 820 320 0 0 {name=l42 lab=o1m}
C {lab_pin.sym} 860 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 320 0 1 {name=l44 lab=vss}
T {long mirror for first-stage gain} 960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l45 lab=o1}
C {lab_pin.sym} 820 480 0 0 {name=l46 lab=o1m}
C {lab_pin.sym} 860 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l49 lab=out}
C {lab_pin.sym} 820 640 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 860 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l52 lab=vss}
T {wide, near weak inversion for gm} 960 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 800 0 0 {name=CC model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l53 lab=cz}
C {lab_pin.sym} 840 830 0 1 {name=l54 lab=out}
T {Miller cap, loop crossover about 17 MHz} 960 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RZ w=2u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 930 0 1 {name=l55 lab=o1}
C {lab_pin.sym} 840 990 0 1 {name=l56 lab=cz}
T {about 10 kOhm, puts the Miller zero in the left half plane} 960 940 0 0 0.2 0.2 {}
T {power-down} 1220 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 1240 0 0 0 {name=l58 lab=en_h}
C {lab_pin.sym} 1280 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l60 lab=vdd}
T {PMOS line to vdd} 1380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l61 lab=o1m}
C {lab_pin.sym} 1240 160 0 0 {name=l62 lab=en_hb}
C {lab_pin.sym} 1280 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 160 0 1 {name=l64 lab=vss}
T {NMOS gates to vss} 1380 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l65 lab=o1}
C {lab_pin.sym} 1240 320 0 0 {name=l66 lab=en_hb}
C {lab_pin.sym} 1280 350 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=l68 lab=vss}
