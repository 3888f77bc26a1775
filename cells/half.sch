v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {half} -720 -620 0 0 0.5 0.5 {}
T {ib diode, 10 uA,
2 um units} -40 -270 0 0 0.18 0.18 {}
T {power-down:
ib to vdd} -240 -270 0 0 0.18 0.18 {}
T {tail 24 uA (2.4 ib): pair
and mirror scale with it at
the same current density,
so offset falls as 1/sqrt(I)} 340 -400 0 0 0.18 0.18 {}
T {320 um2 a side, 0.36 mV sigma
(4.5 mV um a device); CI and CF
are large enough that its gate
capacitance barely moves beta} 440 -250 0 0 0.18 0.18 {}
T {6/6 um at 12 uA: V_ov near
0.5 V keeps gm at 0.28 of the
pair's, 1.6 mV sigma a pair;
its pole sits near 100 MHz} 400 220 0 0 0.18 0.18 {}
T {power-down:
o1m, o1 to vss} -160 160 0 0 0.18 0.18 {}
T {wide, near weak
inversion for gm} 740 200 0 0 0.18 0.18 {}
T {class A, 20 uA covers
Rf and the pair} 740 -400 0 0 0.18 0.18 {}
T {CC for a crossover near 11 MHz with the
24 uA pair; RZ 2/100 um for the phase. Both
sized on the drawn block: its wiring puts
about 60 fF on o1 and on o1m} 420 -70 0 0 0.18 0.18 {}
T {Rin = 200 kOhm in eight 25 kOhm
units, Rf = 100 kOhm in four:
gain -1/2} -460 -200 0 0 0.18 0.18 {}
T {Rin CI = Rf CF cancels the
resistors' own substrate lag;
0.9 pF of CF outweighs the
pair's gate on neg} -400 0 0 0 0.18 0.18 {}
T {MS opens the feedback leg in power-down,
so in carries no current; it sits at the
summing node (vb), so its 200 Ohm at
ss_cold is a fixed 0.2 % on Rf, not a
distortion} -250 230 0 0 0.18 0.18 {}
T {Rf: four 25 kOhm units; CF across it} 100 580 0 0 0.18 0.18 {}
C {iopin.sym} -260 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} 140 320 0 0 {name=p2 lab=vss}
C {iopin.sym} -720 -120 0 0 {name=p3 lab=in}
C {ipin.sym} 500 -180 0 1 {name=p4 lab=vb}
C {opin.sym} 980 -100 0 0 {name=p5 lab=out}
C {iopin.sym} 980 440 0 0 {name=p9 lab=fb}
C {iopin.sym} -260 -300 0 0 {name=p6 lab=ib}
C {ipin.sym} -260 -380 0 0 {name=p7 lab=en_h}
C {ipin.sym} -260 -340 0 0 {name=p8 lab=en_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MB l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -360 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -360 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -360 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=MT l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -360 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 320 -240 0 0 {name=w1 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -180 0 0 {name=M1 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 1 {name=M2 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -180 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -180 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 180 0 1 {name=M3 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 180 0 0 {name=M4 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 260 40 0 0 {name=w2 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 260 180 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 180 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 180 0 0 {name=l8 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 160 180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 180 0 1 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 180 0 1 {name=l10 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 480 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 180 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 560 60 0 0 {name=w3 sig_type=std_logic lab=o1}
C {lab_pin.sym} 720 180 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -360 0 0 {name=ML l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -360 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -360 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 460 0 3 0 {name=RZ w=2u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 530 0 0 0 {name=w4 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 580 0 3 0 {name=CC model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 -120 3 0 {name=RI[7:0] w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -330 -120 0 0 {name=l15 sig_type=std_logic lab=in,ri[1:7]}
C {lab_pin.sym} -270 -120 0 1 {name=l16 sig_type=std_logic lab=ri[1:7],neg}
C {lab_pin.sym} -160 -120 0 0 {name=l17 sig_type=std_logic lab=neg}
C {sg13g2_pr/cap_cmim.sym} -300 -40 3 0 {name=CI model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_wire.sym} 120 -120 0 0 {name=w5 sig_type=std_logic lab=neg}
C {sg13g2_pr/rppd.sym} 140 440 3 0 {name=RF0 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 190 440 0 0 {name=w6 sig_type=std_logic lab=rf1}
C {sg13g2_pr/rppd.sym} 300 440 3 0 {name=RF1 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 350 440 0 0 {name=w7 sig_type=std_logic lab=rf2}
C {sg13g2_pr/rppd.sym} 460 440 3 0 {name=RF2 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 510 440 0 0 {name=w8 sig_type=std_logic lab=rf3}
C {sg13g2_pr/rppd.sym} 620 440 3 0 {name=RF3 w=2u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 0 {name=MS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 0 {name=l18 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 60 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 60 330 1 0 {name=w9 sig_type=std_logic lab=negs}
C {sg13g2_pr/cap_cmim.sym} 440 540 3 0 {name=CF model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
N -260 -440 -140 -440 {lab=vdd}
N -140 -440 20 -440 {lab=vdd}
N 20 -440 320 -440 {lab=vdd}
N 320 -440 720 -440 {lab=vdd}
N 140 320 160 320 {lab=vss}
N 160 320 260 320 {lab=vss}
N 260 320 380 320 {lab=vss}
N 380 320 480 320 {lab=vss}
N 480 320 720 320 {lab=vss}
N 20 -390 20 -440 {}
N 20 -330 20 -300 {}
N -20 -360 -40 -360 {}
N -40 -360 -40 -300 {}
N -140 -390 -140 -440 {}
N -140 -330 -140 -300 {}
N -260 -380 -200 -380 {}
N -200 -380 -200 -360 {}
N -200 -360 -180 -360 {}
N -260 -300 -140 -300 {lab=ib}
N -140 -300 -40 -300 {lab=ib}
N -40 -300 20 -300 {lab=ib}
N 20 -300 220 -300 {lab=ib}
N 220 -300 220 -360 {lab=ib}
N 320 -390 320 -440 {}
N 220 -360 280 -360 {}
N 320 -330 320 -240 {}
N 260 -240 320 -240 {lab=tail}
N 320 -240 380 -240 {lab=tail}
N 260 -210 260 -240 {}
N 380 -210 380 -240 {}
N 420 -180 500 -180 {}
N 260 -150 260 100 {}
N 260 100 260 150 {}
N 380 -150 380 0 {}
N 380 0 380 60 {}
N 380 60 380 150 {}
N 300 180 320 180 {}
N 320 180 340 180 {}
N 160 100 260 100 {lab=o1m}
N 260 100 320 100 {lab=o1m}
N 320 100 320 180 {lab=o1m}
N 260 210 260 320 {}
N 380 210 380 320 {}
N 160 150 160 100 {}
N 160 210 160 320 {}
N 480 150 480 60 {}
N 480 210 480 320 {}
N 380 60 480 60 {lab=o1}
N 480 60 640 60 {lab=o1}
N 640 60 640 180 {lab=o1}
N 640 180 680 180 {lab=o1}
N 720 210 720 320 {}
N 720 -390 720 -440 {}
N 720 -330 720 -100 {}
N 720 -100 720 0 {}
N 720 0 720 -100 {}
N 720 -100 720 0 {}
N 720 0 720 150 {}
N 380 0 430 0 {}
N 490 0 550 0 {}
N 610 0 720 0 {}
N 720 -100 820 -100 {lab=out}
N 820 -100 980 -100 {lab=out}
N -720 -120 -640 -120 {lab=in}
N -640 -120 -640 -40 {lab=in}
N -160 -120 60 -120 {}
N -640 -40 -330 -40 {}
N -270 -40 60 -40 {}
N 60 -120 180 -120 {}
N 180 -120 180 -180 {}
N 180 -180 220 -180 {}
N 60 -120 60 -40 {}
N 60 -40 60 170 {}
N 60 230 60 440 {}
N 60 440 110 440 {}
N 170 440 270 440 {}
N 330 440 430 440 {}
N 490 440 590 440 {}
N 650 440 820 440 {}
N 60 440 60 540 {}
N 60 540 410 540 {}
N 470 540 820 540 {}
N 820 440 980 440 {lab=fb}
N 820 440 820 540 {}
