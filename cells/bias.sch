v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier} -60 -600 0 0 0.4 0.4 {}
T {PMOS mirror,
Vov about 0.3
V} 40 -310 0 0 0.18 0.18 {}
T {unit W/L 8,
same as every
sink} -200 180 0 0 0.18 0.18 {}
T {cascode, so M1
sees the
sinks' Vds} -160 0 0 0 0.18 0.18 {}
T {K = 4, gm(M1)
= 1/R_B} 130 300 0 0 0.18 0.18 {}
T {R_B sets 10
uA at tt} 110 380 0 0 0.18 0.18 {}
T {cascode bias} 380 -600 0 0 0.4 0.4 {}
T {about 3.5 uA from a
resistor, not from the
core: a line fed by the
core current made a
second loop, and gmin
stepping failed on it} 490 -330 0 0 0.18 0.18 {}
T {switch: no current
in power-down} 480 -480 0 0 0.18 0.18 {}
T {long diode,
leaves 0.2 to 0.4 V
on the sink
bottoms} 470 90 0 0 0.18 0.18 {}
T {start-up} 700 -600 0 0 0.4 0.4 {}
T {weak pull-up,
loses to MS3
once the core
runs} 950 -400 0 0 0.18 0.18 {}
T {sense: core up
pulls sn low} 950 300 0 0 0.18 0.18 {}
T {injector, long
to limit the
kick} 550 0 0 0 0.18 0.18 {}
T {series switch
on en_h} 590 300 0 0 0.18 0.18 {}
T {holds sense off in
power-down} 1080 300 0 0 0.18 0.18 {}
T {power-down} 1380 -600 0 0 0.4 0.4 {}
T {PMOS line to vdd} 1470 -380 0 0 0.18 0.18 {}
T {NMOS lines to vss} 1470 300 0 0 0.18 0.18 {}
T {rails the iref
mirror in
power-down} 1820 80 0 0 0.18 0.18 {}
T {iref mirror} 2160 -600 0 0 0.4 0.4 {}
T {iref diode,
same unit as
the sinks} 2030 310 0 0 0.18 0.18 {}
T {ib_mdcc
follows iref
1:1} 2470 300 0 0 0.18 0.18 {}
T {opens the iref
pin in
power-down} 2010 -130 0 0 0.18 0.18 {}
T {sinks} 2660 -600 0 0 0.4 0.4 {}
T {10 uA sink} 2750 300 0 0 0.18 0.18 {}
T {sinks for the half-gain buffers, copies of the ones above} 3880 -260 0 0 0.2 0.2 {}
T {DC aid: the core also has a zero-current solution} -200 580 0 0 0.2 0.2 {}
C {iopin.sym} -200 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 440 0 1 {name=p2 lab=vss}
C {iopin.sym} 2220 -160 0 0 {name=p3 lab=iref}
C {ipin.sym} 1380 -420 0 0 {name=p4 lab=en_h}
C {ipin.sym} 1340 200 0 0 {name=p5 lab=en_hb}
C {iopin.sym} 2460 -160 0 0 {name=p6 lab=ib_mdcc}
C {iopin.sym} 2740 -160 0 0 {name=p7 lab=ib_tia}
C {iopin.sym} 2980 -160 0 0 {name=p8 lab=ib_inv1}
C {iopin.sym} 3220 -160 0 0 {name=p9 lab=ib_inv2}
C {iopin.sym} 3460 -160 0 0 {name=p10 lab=ib_inv3}
C {iopin.sym} 3700 -160 0 0 {name=p11 lab=ib_inv4}
C {iopin.sym} 3940 -160 0 0 {name=p12 lab=ib_half1}
C {iopin.sym} 4180 -160 0 0 {name=p13 lab=ib_half2}
C {iopin.sym} 4420 -160 0 0 {name=p14 lab=ib_half3}
C {iopin.sym} 4660 -160 0 0 {name=p15 lab=ib_half4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 1 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -420 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 100 0 0 {name=M1C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 1 {name=M2C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 1 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 260 360 0 0 {name=RB w=2u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 100 0 0 {name=l1 sig_type=std_logic lab=nc}
C {lab_pin.sym} 300 100 0 1 {name=l2 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 260 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 -360 0 0 {name=w6 sig_type=std_logic lab=pb}
C {lab_wire.sym} -20 -100 0 0 {name=w7 sig_type=std_logic lab=nb}
C {lab_wire.sym} -20 180 0 0 {name=w8 sig_type=std_logic lab=n1}
C {lab_wire.sym} 260 180 0 0 {name=w9 sig_type=std_logic lab=n2}
C {lab_wire.sym} 260 310 0 0 {name=w10 sig_type=std_logic lab=rb}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -420 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -420 0 0 {name=l5a sig_type=std_logic lab=en_hb}
C {lab_wire.sym} 460 -340 0 0 {name=w5a sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 460 -300 0 0 {name=R5 w=1u l=440u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 260 0 0 {name=MC l=4u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 460 0 0 0 {name=w11 sig_type=std_logic lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 1 {name=MS4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 1 {name=MS5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -420 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -260 0 0 {name=MS2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 260 0 0 {name=MS3 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 260 0 1 {name=MS6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l13 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 880 -340 0 0 {name=l14 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 940 -260 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 260 0 0 {name=l16 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1200 260 0 1 {name=l17 sig_type=std_logic lab=en_hb}
C {lab_wire.sym} 700 180 0 0 {name=w18 sig_type=std_logic lab=si}
C {lab_wire.sym} 940 -320 0 0 {name=w19 sig_type=std_logic lab=s1}
C {lab_wire.sym} 940 0 0 0 {name=w20 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -420 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -390 0 1 {name=l21 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 260 0 0 {name=MN3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 230 0 1 {name=l23 sig_type=std_logic lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -60 0 0 {name=MSW l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MRC l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 260 0 1 {name=MR l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 100 0 1 {name=MK0C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 260 0 0 {name=MK0 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -60 0 0 {name=l24 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2220 -60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l26 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2220 100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 20 0 0 {name=w29 sig_type=std_logic lab=ir}
C {lab_wire.sym} 2220 180 0 0 {name=w30 sig_type=std_logic lab=r1}
C {lab_wire.sym} 2460 180 0 0 {name=w31 sig_type=std_logic lab=k0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 100 0 0 {name=MK1C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 260 0 0 {name=MK1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2740 180 0 0 {name=w33 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 100 0 0 {name=MK2C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 260 0 0 {name=MK2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2980 180 0 0 {name=w35 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=MK3C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 260 0 0 {name=MK3 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3220 180 0 0 {name=w37 sig_type=std_logic lab=k3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 100 0 0 {name=MK4C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 260 0 0 {name=MK4 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 100 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3460 180 0 0 {name=w39 sig_type=std_logic lab=k4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 100 0 0 {name=MK5C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 260 0 0 {name=MK5 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3700 180 0 0 {name=w41 sig_type=std_logic lab=k5}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 100 0 0 {name=MK6C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 260 0 0 {name=MK6 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3940 100 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3940 180 0 0 {name=w43 sig_type=std_logic lab=k6}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 100 0 0 {name=MK7C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 260 0 0 {name=MK7 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4180 180 0 0 {name=w45 sig_type=std_logic lab=k7}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 100 0 0 {name=MK8C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 260 0 0 {name=MK8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 100 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4420 180 0 0 {name=w47 sig_type=std_logic lab=k8}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 100 0 0 {name=MK9C l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 260 0 0 {name=MK9 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4660 100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4660 180 0 0 {name=w49 sig_type=std_logic lab=k9}
C {lab_pin.sym} 2680 200 0 0 {name=l50 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4600 40 0 1 {name=l51 sig_type=std_logic lab=nc}
C {code_shown.sym} -200 620 0 0 {name=NODESET only_toplevel=false value=".nodeset v(pb)=\{vdd-0.94\} v(nb)=0.74 v(nc)=1.04 v(sn)=0.02"}
N -200 -500 -20 -500 {lab=vdd}
N -20 -500 260 -500 {lab=vdd}
N 260 -500 460 -500 {lab=vdd}
N 460 -500 940 -500 {lab=vdd}
N 940 -500 1460 -500 {lab=vdd}
N -200 440 -20 440 {lab=vss}
N -20 440 260 440 {lab=vss}
N 260 440 460 440 {lab=vss}
N 460 440 700 440 {lab=vss}
N 700 440 940 440 {lab=vss}
N 940 440 1160 440 {lab=vss}
N 1160 440 1460 440 {lab=vss}
N 1460 440 1700 440 {lab=vss}
N 1700 440 1980 440 {lab=vss}
N 1980 440 2220 440 {lab=vss}
N 2220 440 2460 440 {lab=vss}
N 2460 440 2740 440 {lab=vss}
N 2740 440 2980 440 {lab=vss}
N 2980 440 3220 440 {lab=vss}
N 3220 440 3460 440 {lab=vss}
N 3460 440 3700 440 {lab=vss}
N 3700 440 3940 440 {lab=vss}
N 3940 440 4180 440 {lab=vss}
N 4180 440 4420 440 {lab=vss}
N 4420 440 4660 440 {lab=vss}
N -20 -450 -20 -500 {lab=vdd}
N -20 -420 -20 -450 {lab=vdd}
N 260 -450 260 -500 {lab=vdd}
N 260 -420 260 -450 {lab=vdd}
N -20 290 -20 440 {lab=vss}
N -20 260 -20 290 {lab=vss}
N 20 -420 140 -420 {lab=pb}
N 140 -420 220 -420 {lab=pb}
N 140 -420 140 -360 {lab=pb}
N 140 -360 260 -360 {lab=pb}
N -20 -390 -20 0 {lab=nb}
N -20 0 -20 70 {lab=nb}
N 260 -390 260 -360 {lab=pb}
N 260 -360 260 70 {lab=pb}
N -20 130 -20 230 {lab=n1}
N 260 130 260 230 {lab=n2}
N 20 260 120 260 {lab=nb}
N 120 260 220 260 {lab=nb}
N 120 260 120 0 {lab=nb}
N 120 0 -20 0 {lab=nb}
N 260 290 260 330 {lab=rb}
N 260 390 260 440 {lab=vss}
N 460 -450 460 -500 {lab=vdd}
N 460 -420 460 -450 {lab=vdd}
N 460 290 460 440 {lab=vss}
N 460 260 460 290 {lab=vss}
N 460 -390 460 -330 {lab=n5}
N 460 -270 460 210 {lab=nc}
N 460 210 460 230 {lab=nc}
N 420 260 400 260 {lab=nc}
N 400 260 400 210 {lab=nc}
N 400 210 460 210 {lab=nc}
N 260 -360 400 -360 {lab=pb}
N 400 -360 700 -360 {lab=pb}
N 700 -360 700 70 {lab=pb}
N 700 290 700 440 {lab=vss}
N 700 260 700 290 {lab=vss}
N 940 -450 940 -500 {lab=vdd}
N 940 -420 940 -450 {lab=vdd}
N 940 290 940 440 {lab=vss}
N 940 260 940 290 {lab=vss}
N 1160 290 1160 440 {lab=vss}
N 1160 260 1160 290 {lab=vss}
N 700 130 700 230 {lab=si}
N 940 -390 940 -290 {lab=s1}
N 900 -420 880 -420 {lab=en_hb}
N 880 -420 880 -260 {lab=en_hb}
N 880 -260 900 -260 {lab=en_hb}
N 940 -230 940 100 {lab=sn}
N 940 100 940 180 {lab=sn}
N 940 180 940 230 {lab=sn}
N 740 100 940 100 {lab=sn}
N 940 180 1160 180 {lab=sn}
N 1160 180 1160 230 {lab=sn}
N 1460 -450 1460 -500 {lab=vdd}
N 1460 -420 1460 -450 {lab=vdd}
N 1420 -420 1380 -420 {lab=en_h}
N 1460 -390 1540 -390 {lab=pb}
N 1460 290 1460 440 {lab=vss}
N 1460 260 1460 290 {lab=vss}
N 1420 260 1400 260 {lab=en_hb}
N 1400 260 1400 200 {lab=en_hb}
N 1700 290 1700 440 {lab=vss}
N 1700 260 1700 290 {lab=vss}
N 1660 260 1640 260 {lab=en_hb}
N 1640 260 1640 200 {lab=en_hb}
N 1980 290 1980 440 {lab=vss}
N 1980 260 1980 290 {lab=vss}
N 1940 260 1920 260 {lab=en_hb}
N 1920 260 1920 200 {lab=en_hb}
N 1340 200 1400 200 {lab=en_hb}
N 1400 200 1640 200 {lab=en_hb}
N 1640 200 1920 200 {lab=en_hb}
N 1460 230 1540 230 {lab=nb}
N 1700 230 1780 230 {lab=nc}
N 1980 230 1980 20 {lab=ir}
N 1980 20 2220 20 {lab=ir}
N 2220 -90 2220 -160 {lab=iref}
N 2220 -30 2220 20 {lab=ir}
N 2220 20 2220 70 {lab=ir}
N 2220 130 2220 230 {lab=r1}
N 2220 290 2220 440 {lab=vss}
N 2220 260 2220 290 {lab=vss}
N 2460 290 2460 440 {lab=vss}
N 2460 260 2460 290 {lab=vss}
N 2260 260 2340 260 {lab=ir}
N 2340 260 2420 260 {lab=ir}
N 2340 260 2340 20 {lab=ir}
N 2340 20 2220 20 {lab=ir}
N 2460 70 2460 -160 {lab=ib_mdcc}
N 2460 130 2460 230 {lab=k0}
N 2500 100 2520 100 {lab=nc}
N 2520 100 2520 40 {lab=nc}
N 2740 70 2740 -160 {lab=ib_tia}
N 2740 130 2740 230 {lab=k1}
N 2740 290 2740 440 {lab=vss}
N 2740 260 2740 290 {lab=vss}
N 2700 100 2680 100 {lab=nc}
N 2680 100 2680 40 {lab=nc}
N 2700 260 2680 260 {lab=nb}
N 2680 260 2680 200 {lab=nb}
N 2980 70 2980 -160 {lab=ib_inv1}
N 2980 130 2980 230 {lab=k2}
N 2980 290 2980 440 {lab=vss}
N 2980 260 2980 290 {lab=vss}
N 2940 100 2920 100 {lab=nc}
N 2920 100 2920 40 {lab=nc}
N 2940 260 2920 260 {lab=nb}
N 2920 260 2920 200 {lab=nb}
N 3220 70 3220 -160 {lab=ib_inv2}
N 3220 130 3220 230 {lab=k3}
N 3220 290 3220 440 {lab=vss}
N 3220 260 3220 290 {lab=vss}
N 3180 100 3160 100 {lab=nc}
N 3160 100 3160 40 {lab=nc}
N 3180 260 3160 260 {lab=nb}
N 3160 260 3160 200 {lab=nb}
N 3460 70 3460 -160 {lab=ib_inv3}
N 3460 130 3460 230 {lab=k4}
N 3460 290 3460 440 {lab=vss}
N 3460 260 3460 290 {lab=vss}
N 3420 100 3400 100 {lab=nc}
N 3400 100 3400 40 {lab=nc}
N 3420 260 3400 260 {lab=nb}
N 3400 260 3400 200 {lab=nb}
N 3700 70 3700 -160 {lab=ib_inv4}
N 3700 130 3700 230 {lab=k5}
N 3700 290 3700 440 {lab=vss}
N 3700 260 3700 290 {lab=vss}
N 3660 100 3640 100 {lab=nc}
N 3640 100 3640 40 {lab=nc}
N 3660 260 3640 260 {lab=nb}
N 3640 260 3640 200 {lab=nb}
N 3940 70 3940 -160 {lab=ib_half1}
N 3940 130 3940 230 {lab=k6}
N 3940 290 3940 440 {lab=vss}
N 3940 260 3940 290 {lab=vss}
N 3900 100 3880 100 {lab=nc}
N 3880 100 3880 40 {lab=nc}
N 3900 260 3880 260 {lab=nb}
N 3880 260 3880 200 {lab=nb}
N 4180 70 4180 -160 {lab=ib_half2}
N 4180 130 4180 230 {lab=k7}
N 4180 290 4180 440 {lab=vss}
N 4180 260 4180 290 {lab=vss}
N 4140 100 4120 100 {lab=nc}
N 4120 100 4120 40 {lab=nc}
N 4140 260 4120 260 {lab=nb}
N 4120 260 4120 200 {lab=nb}
N 4420 70 4420 -160 {lab=ib_half3}
N 4420 130 4420 230 {lab=k8}
N 4420 290 4420 440 {lab=vss}
N 4420 260 4420 290 {lab=vss}
N 4380 100 4360 100 {lab=nc}
N 4360 100 4360 40 {lab=nc}
N 4380 260 4360 260 {lab=nb}
N 4360 260 4360 200 {lab=nb}
N 4660 70 4660 -160 {lab=ib_half4}
N 4660 130 4660 230 {lab=k9}
N 4660 290 4660 440 {lab=vss}
N 4660 260 4660 290 {lab=vss}
N 4620 100 4600 100 {lab=nc}
N 4600 100 4600 40 {lab=nc}
N 4620 260 4600 260 {lab=nb}
N 4600 260 4600 200 {lab=nb}
N 2520 40 2680 40 {lab=nc}
N 2680 40 2920 40 {lab=nc}
N 2920 40 3160 40 {lab=nc}
N 3160 40 3400 40 {lab=nc}
N 3400 40 3640 40 {lab=nc}
N 3640 40 3880 40 {lab=nc}
N 3880 40 4120 40 {lab=nc}
N 4120 40 4360 40 {lab=nc}
N 4360 40 4600 40 {lab=nc}
N 2680 200 2920 200 {lab=nb}
N 2920 200 3160 200 {lab=nb}
N 3160 200 3400 200 {lab=nb}
N 3400 200 3640 200 {lab=nb}
N 3640 200 3880 200 {lab=nb}
N 3880 200 4120 200 {lab=nb}
N 4120 200 4360 200 {lab=nb}
N 4360 200 4600 200 {lab=nb}
T {start kick} 4900 -600 0 0 0.4 0.4 {}
T {timer: about 0.45 us
from enable to the
end of the kick} 4900 -300 0 0 0.18 0.18 {}
T {1.25 uA, a copy
of the core} 4860 320 0 0 0.18 0.18 {}
T {0.3 pF} 5170 140 0 0 0.18 0.18 {}
T {long devices: tm
falls slowly} 5200 160 0 0 0.18 0.18 {}
T {the TG opens first,
the sink stops two
gate delays later} 5620 160 0 0 0.18 0.18 {}
T {four units of the
conveyor's PMOS
diode: at 40 uA the
branch sits where
ib_mdcc settles} 6380 -470 0 0 0.18 0.18 {}
T {four units of MK0;
MXC switches it, off
nc so that the kick's
end leaves the
cascode line alone} 6380 150 0 0 0.18 0.18 {}
T {holds kn off
after the kick} 6010 -360 0 0 0.18 0.18 {}
T {joins kn to
ib_mdcc while
the kick lasts} 6720 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -420 0 0 {name=MT1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -420 0 0 {name=l60 sig_type=std_logic lab=en_h}
N 5020 -420 5020 -450 {lab=vdd}
N 5020 -450 5020 -500 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 260 0 0 {name=MT l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4980 260 0 0 {name=l61 sig_type=std_logic lab=nb}
N 5020 260 5020 290 {lab=vss}
N 5020 290 5020 440 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5140 120 0 0 {name=CT model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
N 5140 150 5140 440 {lab=vss}
N 5020 -390 5020 0 {lab=tm}
N 5020 0 5020 230 {lab=tm}
N 5020 0 5140 0 {lab=tm}
N 5140 0 5140 90 {lab=tm}
N 5140 0 5260 0 {lab=tm}
C {lab_wire.sym} 5080 0 0 0 {name=w62 sig_type=std_logic lab=tm}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 -100 0 0 {name=MI1P l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 100 0 0 {name=MI1N l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5260 -100 5260 0 {lab=tm}
N 5260 0 5260 100 {lab=tm}
N 5300 -100 5300 -130 {lab=vdd}
N 5300 -130 5300 -500 {lab=vdd}
N 5300 100 5300 130 {lab=vss}
N 5300 130 5300 440 {lab=vss}
N 5300 -70 5300 0 {lab=kickb}
N 5300 0 5300 70 {lab=kickb}
N 5300 0 5460 0 {lab=kickb}
C {lab_wire.sym} 5380 0 0 0 {name=w63 sig_type=std_logic lab=kickb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 -100 0 0 {name=MI2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 100 0 0 {name=MI2N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5460 -100 5460 0 {lab=kickb}
N 5460 0 5460 100 {lab=kickb}
N 5500 -100 5500 -130 {lab=vdd}
N 5500 -130 5500 -500 {lab=vdd}
N 5500 100 5500 130 {lab=vss}
N 5500 130 5500 440 {lab=vss}
N 5500 -70 5500 0 {lab=kick}
N 5500 0 5500 70 {lab=kick}
N 5500 0 5660 0 {lab=kick}
C {lab_wire.sym} 5580 0 0 0 {name=w64 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} 5680 -100 0 0 {name=MI3P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 100 0 0 {name=MI3N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5660 -100 5660 0 {lab=kick}
N 5660 0 5660 100 {lab=kick}
N 5700 -100 5700 -130 {lab=vdd}
N 5700 -130 5700 -500 {lab=vdd}
N 5700 100 5700 130 {lab=vss}
N 5700 130 5700 440 {lab=vss}
N 5700 -70 5700 0 {lab=kickbd}
N 5700 0 5700 70 {lab=kickbd}
N 5700 0 5860 0 {lab=kickbd}
C {lab_wire.sym} 5780 0 0 0 {name=w65 sig_type=std_logic lab=kickbd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 -100 0 0 {name=MI4P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 100 0 0 {name=MI4N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5860 -100 5860 0 {lab=kickbd}
N 5860 0 5860 100 {lab=kickbd}
N 5900 -100 5900 -130 {lab=vdd}
N 5900 -130 5900 -500 {lab=vdd}
N 5900 100 5900 130 {lab=vss}
N 5900 130 5900 440 {lab=vss}
N 5900 -70 5900 0 {lab=kickd}
N 5900 0 5900 70 {lab=kickd}
N 5900 0 5980 0 {lab=kickd}
C {lab_pin.sym} 5980 0 0 1 {name=l66 sig_type=std_logic lab=kickd}
N 6220 260 6300 260 {lab=ir}
C {sg13g2_pr/sg13_hv_nmos.sym} 6320 100 0 0 {name=MXC l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 100 0 0 {name=l72 sig_type=std_logic lab=kickd}
C {lab_pin.sym} 6340 100 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6320 260 0 0 {name=MX l=2u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 6340 130 6340 230 {lab=kx}
C {lab_wire.sym} 6340 180 0 0 {name=w74 sig_type=std_logic lab=kx}
N 6340 260 6340 290 {lab=vss}
N 6340 290 6340 440 {lab=vss}
C {sg13g2_pr/rppd.sym} 6340 -420 0 0 {name=RD w=8u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
N 6340 -450 6340 -500 {lab=vdd}
N 6340 -390 6340 -330 {lab=kd}
C {lab_wire.sym} 6340 -360 0 0 {name=w75 sig_type=std_logic lab=kd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6320 -300 0 0 {name=MD l=6u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6340 -300 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 6300 -300 6300 -240 {lab=kn}
N 6300 -240 6340 -240 {lab=kn}
N 6340 -270 6340 -240 {lab=kn}
N 6340 -240 6340 -100 {lab=kn}
N 6340 -100 6340 70 {lab=kn}
C {sg13g2_pr/sg13_hv_pmos.sym} 6120 -240 0 1 {name=MKP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 -240 0 1 {name=l77 sig_type=std_logic lab=kickd}
C {lab_pin.sym} 6100 -240 0 0 {name=l78 sig_type=std_logic lab=vdd}
N 6100 -270 6100 -500 {lab=vdd}
N 6100 -210 6100 -160 {lab=kn}
N 6100 -160 6340 -160 {lab=kn}
C {sg13g2_pr/sg13_hv_pmos.sym} 6580 -160 0 0 {name=MGP l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6560 -160 0 0 {name=l79 sig_type=std_logic lab=kickb}
C {lab_pin.sym} 6600 -160 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6680 -160 0 1 {name=MGN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6700 -160 0 1 {name=l81 sig_type=std_logic lab=kick}
C {lab_pin.sym} 6660 -160 0 0 {name=l82 sig_type=std_logic lab=vss}
N 6600 -190 6600 -220 {lab=ib_mdcc}
N 6600 -220 6630 -220 {lab=ib_mdcc}
N 6630 -220 6660 -220 {lab=ib_mdcc}
N 6660 -220 6660 -190 {lab=ib_mdcc}
N 6630 -220 6630 -300 {lab=ib_mdcc}
C {lab_pin.sym} 6630 -300 0 1 {name=l83 sig_type=std_logic lab=ib_mdcc}
N 6600 -130 6600 -100 {lab=kn}
N 6660 -130 6660 -100 {lab=kn}
N 6340 -100 6600 -100 {lab=kn}
N 6600 -100 6660 -100 {lab=kn}
C {lab_wire.sym} 6470 -100 0 0 {name=w84 sig_type=std_logic lab=kn}
C {lab_pin.sym} 4960 -500 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 4960 -500 5020 -500 {lab=vdd}
N 5020 -500 5300 -500 {lab=vdd}
N 5300 -500 5500 -500 {lab=vdd}
N 5500 -500 5700 -500 {lab=vdd}
N 5700 -500 5900 -500 {lab=vdd}
N 5900 -500 6100 -500 {lab=vdd}
N 6100 -500 6340 -500 {lab=vdd}
N 4660 440 5020 440 {lab=vss}
N 5020 440 5140 440 {lab=vss}
N 5140 440 5300 440 {lab=vss}
N 5300 440 5500 440 {lab=vss}
N 5500 440 5700 440 {lab=vss}
N 5700 440 5900 440 {lab=vss}

N 5900 440 6340 440 {lab=vss}
C {lab_pin.sym} 6220 260 0 0 {name=l67 sig_type=std_logic lab=ir}