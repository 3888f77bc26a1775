v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clamp} -400 -640 0 0 0.5 0.5 {}
T {Hold logic} -200 -560 0 0 0.4 0.4 {}
T {holdb = not (clamp_h and en_h)} -40 100 0 0 0.2 0.2 {}
T {late copies for the end switches} 300 100 0 0 0.2 0.2 {}
T {hold = not (clamp_hb or en_hb)} 780 160 0 0 0.2 0.2 {}
T {vmid divider and precharge} 1200 -560 0 0 0.4 0.4 {}
T {one unit of MST} 1370 -300 0 0 0.2 0.2 {}
T {main divider, 10 x 12 kOhm a side} 1080 -20 0 0 0.2 0.2 {}
T {bottom units longer by the
PMOS-NMOS switch difference} 1080 140 0 0 0.2 0.2 {}
T {one unit of MSB} 1370 410 0 0 0.2 0.2 {}
T {tap switch. It opens before MST and MSB,
so their turn-off skew cannot move vmid} 2440 -170 0 0 0.2 0.2 {}
T {about 50 Ohm} 2930 -300 0 0 0.2 0.2 {}
T {precharge divider, 12 kOhm a side} 2930 -100 0 0 0.2 0.2 {}
T {about 13 Ohm} 2930 260 0 0 0.2 0.2 {}
T {vmid to vss
in power-down} 3640 400 0 0 0.2 0.2 {}
T {decoupling,
4 x 1.5 pF} 3320 400 0 0 0.2 0.2 {}
T {Bypass and pull-down} 3940 -560 0 0 0.4 0.4 {}
T {R_F bypass} 4130 -280 0 0 0.2 0.2 {}
T {out to vss in power-down,
about 3 kOhm} 3840 -20 0 0 0.2 0.2 {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 440 0 1 {name=p2 lab=vss}
C {iopin.sym} 4600 -220 0 0 {name=p3 lab=out}
C {iopin.sym} 4600 -60 0 0 {name=p4 lab=sum}
C {opin.sym} 4600 300 0 0 {name=p5 lab=vmid}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=clamp_h}
C {ipin.sym} 660 -300 0 0 {name=p7 lab=clamp_hb}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=en_h}
C {ipin.sym} 660 -200 0 0 {name=p9 lab=en_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MLP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -240 0 0 {name=MLP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -60 0 0 {name=MLN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 40 0 0 {name=MLN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 180 -10 0 1 {name=w2 sig_type=std_logic lab=nl}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -240 0 0 {name=MIP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 40 0 0 {name=MIN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -240 0 0 {name=MIP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MIN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 240 -160 1 0 {name=w3 sig_type=std_logic lab=holdb}
C {lab_wire.sym} 400 -100 1 0 {name=w4 sig_type=std_logic lab=holdl}
C {lab_pin.sym} 560 -100 0 1 {name=l5 sig_type=std_logic lab=holdlb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MLP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MLP4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MLN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 40 0 0 {name=MLN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 820 -250 0 1 {name=w7 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1060 -40 0 1 {name=l8 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -340 0 0 {name=MMT l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -340 0 0 {name=l9 sig_type=std_logic lab=en_hb}
C {sg13g2_pr/rppd.sym} 1320 -240 0 0 {name=RMT[9] w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 -140 0 0 {name=RMT[8:1] w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 -40 0 0 {name=RMT[0] w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1320 -290 0 1 {name=w10 sig_type=std_logic lab=mt}
C {lab_pin.sym} 1320 -210 0 0 {name=l11 sig_type=std_logic lab=rmt[1]}
C {lab_pin.sym} 1320 -170 0 0 {name=l12 sig_type=std_logic lab=rmt[1:8]}
C {lab_pin.sym} 1320 -110 0 0 {name=l13 sig_type=std_logic lab=rmt[2:9]}
C {lab_pin.sym} 1320 -70 0 0 {name=l14 sig_type=std_logic lab=rmt[9]}
C {sg13g2_pr/rppd.sym} 1320 100 0 0 {name=RMB[9] w=1u l=46.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=RMB[8:1] w=1u l=46.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RMB[0] w=1u l=46.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 130 0 0 {name=l15 sig_type=std_logic lab=rmb[1]}
C {lab_pin.sym} 1320 170 0 0 {name=l16 sig_type=std_logic lab=rmb[1:8]}
C {lab_pin.sym} 1320 230 0 0 {name=l17 sig_type=std_logic lab=rmb[2:9]}
C {lab_pin.sym} 1320 270 0 0 {name=l18 sig_type=std_logic lab=rmb[9]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 390 0 0 {name=MMB l=0.5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 360 0 1 {name=l19 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1280 390 0 0 {name=l20 sig_type=std_logic lab=en_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -20 0 0 {name=MTN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -20 0 1 {name=MTP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -20 0 0 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2500 -20 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -20 0 1 {name=l23 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2740 -20 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1640 40 1 0 {name=w25 sig_type=std_logic lab=vmid}
C {lab_wire.sym} 2810 -80 1 0 {name=w26 sig_type=std_logic lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -340 0 0 {name=MST[9:0] l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 -340 0 0 {name=l27 sig_type=std_logic lab=holdlb}
C {sg13g2_pr/rppd.sym} 2880 -160 0 0 {name=RPT w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=RPB w=1u l=46.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 220 0 0 {name=MSB[9:0] l=0.5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 220 0 0 {name=l28 sig_type=std_logic lab=holdl}
C {lab_wire.sym} 2880 -250 0 1 {name=w29 sig_type=std_logic lab=pt}
C {lab_wire.sym} 2880 110 0 1 {name=w30 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 360 0 0 {name=MVD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 360 0 0 {name=l31 sig_type=std_logic lab=en_hb}
C {sg13g2_pr/cap_cmim.sym} 3300 370 0 0 {name=CD[3:0] model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -140 0 0 {name=MBN l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4380 -140 0 1 {name=MBP l=0.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -140 0 0 {name=l32 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4120 -140 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 -140 0 1 {name=l34 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 4360 -140 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 -100 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 -100 0 0 {name=l36 sig_type=std_logic lab=en_hb}
T {ties the island to vss
while MSB is off, so it
never floats} 3150 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 220 0 1 {name=MTI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 220 0 1 {name=l37 sig_type=std_logic lab=holdlb}
N 20 -270 20 -240 {}
N 20 -440 20 -270 {}
N 180 -270 180 -240 {}
N 180 -440 180 -270 {}
N 180 40 180 70 {}
N 180 70 180 440 {}
N 20 -210 20 -160 {}
N 20 -160 180 -160 {}
N 180 -210 180 -160 {}
N 180 -160 180 -90 {}
N 180 -30 180 -10 {}
N 180 -10 180 10 {}
N -400 -240 -60 -240 {}
N -60 -240 -20 -240 {}
N -60 -240 -60 -60 {}
N -60 -60 140 -60 {}
N -400 -120 100 -120 {}
N 100 -240 100 -120 {}
N 100 -120 100 40 {}
N 100 40 140 40 {}
N 100 -240 140 -240 {}
N 340 -270 340 -240 {}
N 340 -440 340 -270 {}
N 340 40 340 70 {}
N 340 70 340 440 {}
N 500 -270 500 -240 {}
N 500 -440 500 -270 {}
N 500 40 500 70 {}
N 500 70 500 440 {}
N 300 -240 300 -160 {}
N 300 -160 300 40 {}
N 180 -160 240 -160 {}
N 240 -160 300 -160 {}
N 340 -210 340 -100 {}
N 340 -100 340 10 {}
N 460 -240 460 -100 {}
N 460 -100 460 40 {}
N 340 -100 400 -100 {}
N 400 -100 460 -100 {}
N 500 -210 500 -100 {}
N 500 -100 500 10 {}
N 500 -100 560 -100 {}
N 820 -330 820 -300 {}
N 820 -440 820 -330 {}
N 820 40 820 70 {}
N 820 70 820 440 {}
N 980 40 980 70 {}
N 980 70 980 440 {}
N 820 -270 820 -250 {}
N 820 -250 820 -230 {}
N 820 -170 820 -40 {}
N 820 -40 820 10 {}
N 820 -40 980 -40 {}
N 980 -40 980 10 {}
N 980 -40 1060 -40 {}
N 660 -300 740 -300 {}
N 740 -300 780 -300 {}
N 740 -300 740 40 {}
N 740 40 780 40 {}
N 660 -200 760 -200 {}
N 760 -200 780 -200 {}
N 760 -200 760 120 {}
N 760 120 920 120 {}
N 920 40 920 120 {}
N 920 40 940 40 {}
N 1320 -370 1320 -340 {}
N 1320 -440 1320 -370 {}
N 1320 -310 1320 -290 {}
N 1320 -290 1320 -270 {}
N 1320 -10 1320 40 {}
N 1320 40 1320 70 {}
N 1320 390 1320 420 {}
N 1320 420 1320 440 {}
N 1320 330 1320 360 {}
N 1320 40 1640 40 {}
N 1640 40 2420 40 {}
N 2420 40 2500 40 {}
N 2500 10 2500 40 {}
N 2500 40 2740 40 {}
N 2740 10 2740 40 {}
N 2500 -80 2500 -50 {}
N 2500 -80 2740 -80 {}
N 2740 -80 2740 -50 {}
N 2740 -80 2810 -80 {}
N 2810 -80 2880 -80 {}
N 2880 -370 2880 -340 {}
N 2880 -440 2880 -370 {}
N 2880 220 2880 250 {}
N 2880 250 2880 440 {}
N 2880 -310 2880 -250 {}
N 2880 -250 2880 -190 {}
N 2880 -130 2880 -80 {}
N 2880 -80 2880 -30 {}
N 2880 30 2880 110 {}
N 2880 110 2880 150 {}
N 2880 150 2880 190 {}
N 2880 150 3100 150 {}
N 3100 150 3100 190 {}
N 2420 40 2420 300 {}
N 2420 300 3300 300 {}
N 3300 300 3620 300 {}
N 3620 300 4600 300 {}
N 3620 360 3620 390 {}
N 3620 390 3620 440 {}
N 3620 300 3620 330 {}
N 3300 300 3300 340 {}
N 3300 400 3300 440 {}
N 4120 -220 4120 -170 {}
N 4120 -220 4360 -220 {}
N 4360 -220 4360 -170 {}
N 4360 -220 4600 -220 {}
N 4120 -110 4120 -60 {}
N 4120 -60 4360 -60 {}
N 4360 -110 4360 -60 {}
N 4360 -60 4600 -60 {}
N 3980 -100 3980 -70 {}
N 3980 -70 3980 440 {}
N 3980 -220 4120 -220 {}
N 3980 -220 3980 -130 {}
N -400 -440 20 -440 {}
N 20 -440 180 -440 {}
N 180 -440 340 -440 {}
N 340 -440 500 -440 {}
N 500 -440 820 -440 {}
N 820 -440 1320 -440 {}
N 1320 -440 2880 -440 {}
N -400 440 180 440 {}
N 180 440 340 440 {}
N 340 440 500 440 {}
N 500 440 820 440 {}
N 820 440 980 440 {}
N 980 440 1320 440 {}
N 1320 440 2880 440 {}
N 2880 440 3100 440 {}
N 3100 440 3300 440 {}
N 3100 220 3100 250 {}
N 3100 250 3100 440 {}
N 3300 440 3620 440 {}
N 3620 440 3980 440 {}
