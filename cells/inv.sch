v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {inv} -720 -620 0 0 0.5 0.5 {}
T {follower of the tap (2 in + inn) / 3 = vb + x/2;
drives the direct pair} -720 -540 0 0 0.22 0.22 {}
T {ib diode, 10 uA,
2 um units} -40 -270 0 0 0.18 0.18 {}
T {power-down:
ib to vdd} -240 -270 0 0 0.18 0.18 {}
T {tail 24 uA (2.4 ib), as in half:
the two amplifiers are alike, so
their systematic offsets cancel
in inp - inn} 340 -420 0 0 0.18 0.18 {}
T {320 um2 a side, 0.36 mV sigma;
the feedback is a wire, so the
gate capacitance costs no phase} 440 -250 0 0 0.18 0.18 {}
T {6/6 um at 12 uA: V_ov near
0.5 V keeps gm at 0.28 of the
pair's, 1.6 mV sigma a pair} 400 220 0 0 0.18 0.18 {}
T {power-down:
o1m, o1 to vss} -160 160 0 0 0.18 0.18 {}
T {wide, near weak
inversion for gm} 740 200 0 0 0.18 0.18 {}
T {class A, 20 uA covers
the direct pair} 740 -400 0 0 0.18 0.18 {}
T {CC for a crossover near 20 MHz at
unity feedback; RZ 2/80 um} 420 -70 0 0 0.18 0.18 {}
T {RA 50 kOhm, RB 100 kOhm in 25 kOhm units,
1 um wide to keep their substrate
capacitance off the tap} -680 -240 0 0 0.18 0.18 {}
T {MS opens RB at its midpoint in power-down,
so in carries no current; the midpoint sits
at vb, so its 200 Ohm at ss_cold only scales
the tap by 0.07 %} -440 240 0 0 0.18 0.18 {}
T {CA = 2 CB + 0.33 pF, the tap's own load
(mostly M2's gate), holds the tap at
x/2 to 10 MHz} -680 260 0 0 0.18 0.18 {}
C {iopin.sym} -260 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} 140 320 0 0 {name=p2 lab=vss}
C {iopin.sym} -720 -120 0 0 {name=p3 lab=in}
C {ipin.sym} -720 120 0 0 {name=p4 lab=inn}
C {opin.sym} 980 -100 0 0 {name=p5 lab=out}
C {iopin.sym} 980 440 0 0 {name=p9 lab=fb}
C {iopin.sym} -260 -300 0 0 {name=p6 lab=ib}
C {ipin.sym} -260 -380 0 0 {name=p7 lab=en_h}
C {ipin.sym} -260 -340 0 0 {name=p8 lab=en_hb}
C {sg13g2_pr/rppd.sym} -600 -120 3 0 {name=RA0 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -520 -120 0 0 {name=w1 sig_type=std_logic lab=ra1}
C {sg13g2_pr/rppd.sym} -440 -120 3 0 {name=RA1 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 -40 3 0 {name=CA model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -610 120 3 0 {name=RB0 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -565 120 0 0 {name=w2 sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} -520 120 3 0 {name=RB1 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -480 120 0 0 {name=w3 sig_type=std_logic lab=rb2}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 100 1 0 {name=MS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -440 80 3 0 {name=l17 sig_type=std_logic lab=en_h}
C {lab_pin.sym} -440 120 1 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} -360 120 0 0 {name=w10 sig_type=std_logic lab=rb2s}
C {sg13g2_pr/rppd.sym} -280 120 3 0 {name=RB2 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} -200 120 0 0 {name=w4 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} -120 120 3 0 {name=RB3 w=1u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 200 3 0 {name=CB model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_wire.sym} -60 40 0 0 {name=w5 sig_type=std_logic lab=tap}
C {lab_pin.sym} 500 -180 0 1 {name=l16 sig_type=std_logic lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MB l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -360 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -360 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -360 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -360 0 0 {name=MT l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -360 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 320 -240 0 0 {name=w6 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -180 0 0 {name=M1 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -180 0 1 {name=M2 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -180 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -180 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 180 0 1 {name=M3 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 180 0 0 {name=M4 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 260 40 0 0 {name=w7 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 260 180 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 180 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 180 0 0 {name=l8 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 160 180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 180 0 1 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 180 0 1 {name=l10 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 480 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 180 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 560 60 0 0 {name=w8 sig_type=std_logic lab=o1}
C {lab_pin.sym} 720 180 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -360 0 0 {name=ML l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -360 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -360 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 460 0 3 0 {name=RZ w=2u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 530 0 0 0 {name=w9 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 580 0 3 0 {name=CC model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
N -720 -120 -640 -120 {lab=in}
N -640 -120 -630 -120 {lab=in}
N -570 -120 -470 -120 {}
N -410 -120 -60 -120 {}
N -640 -120 -640 -40 {lab=in}
N -640 -40 -330 -40 {lab=in}
N -270 -40 -60 -40 {}
N -720 120 -640 120 {lab=inn}
N -580 120 -550 120 {}
N -490 120 -470 120 {}
N -410 120 -310 120 {}
N -250 120 -150 120 {}
N -90 120 -60 120 {}
N -640 120 -640 200 {lab=inn}
N -640 200 -330 200 {lab=inn}
N -270 200 -60 200 {}
N -60 -120 -60 -40 {lab=tap}
N -60 -40 -60 40 {lab=tap}
N -60 40 -60 120 {lab=tap}
N -60 120 -60 200 {lab=tap}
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
N 420 -180 500 -180 {lab=tap}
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
N 720 0 720 150 {}
N 380 0 430 0 {}
N 490 0 550 0 {}
N 610 0 720 0 {}
N 720 -100 820 -100 {lab=out}
N 820 -100 980 -100 {lab=out}
N 820 440 980 440 {lab=fb}
N 820 440 60 440 {lab=fb}
N 60 440 60 -120 {lab=fb}
N 60 -120 180 -120 {lab=fb}
N 180 -120 180 -180 {lab=fb}
N 180 -180 220 -180 {lab=fb}
