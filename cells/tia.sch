v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tia} -160 -840 0 0 0.5 0.5 {}
T {Bias from ib (10 uA sunk by the bias block)} -40 -720 0 0 0.4 0.4 {}
T {ib diode, 10 uA} 30 -460 0 0 0.18 0.18 {}
T {feeds class-AB N stack} 270 -460 0 0 0.18 0.18 {}
T {feeds vnc diode} 510 -460 0 0 0.18 0.18 {}
T {feeds nb diode} 750 -460 0 0 0.18 0.18 {}
T {sink reference} 750 160 0 0 0.18 0.18 {}
T {feeds class-AB P stack} 990 160 0 0 0.18 0.18 {}
T {feeds vpc diode} 1230 160 0 0 0.18 0.18 {}
T {replica of the N
cascode at L = 0.55
um: vnc tracks
V_GS(M10) and leaves
M7, M8 Vdsat + 0.13 V} 510 -170 0 0 0.18 0.18 {}
T {replica of the P cascode
at L = 0.5 um: vpc tracks
V_SG(M6) and leaves M3, M4
Vdsat + 0.15 V} 1240 -390 0 0 0.18 0.18 {}
T {MON / 15} 270 160 0 0 0.18 0.18 {}
T {MABN / 2} 270 0 0 0 0.18 0.18 {}
T {MOP / 15} 990 -460 0 0 0.18 0.18 {}
T {MABP / 2} 990 -300 0 0 0.18 0.18 {}
T {Folded cascode and class-AB control} 1500 -720 0 0 0.4 0.4 {}
T {tail 60 uA, 6 x MNB} 2110 -100 0 0 0.18 0.18 {}
T {30 uA each, sets
GBW with CCA,
CCB} 1780 -320 0 0 0.18 0.18 {}
T {70 uA, 7 x MPB} 1830 -500 0 0 0.18 0.18 {}
T {cascode, 40 uA} 1830 -340 0 0 0.18 0.18 {}
T {floating source,
copy of MABP} 1490 -310 0 0 0.18 0.18 {}
T {copy of MABN} 1590 -170 0 0 0.18 0.18 {}
T {class-AB control,
20 uA, 2 x MPR2} 2290 -160 0 0 0.18 0.18 {}
T {class-AB control,
20 uA, 2 x MNR2} 2680 -120 0 0 0.18 0.18 {}
T {cascode} 1830 0 0 0 0.18 0.18 {}
T {summing
mirror, 40
uA} 1700 80 0 0 0.18 0.18 {}
T {Output, compensation, feedback} 2800 -720 0 0 0.4 0.4 {}
T {Iq about 160 uA, 15 x
MPR1. L = 1 um raises
V_SG above the M4, M6
stack} 2930 -420 0 0 0.18 0.18 {}
T {Iq about 160 uA, 15 x
MNR1, L = 1 um as MOP} 2930 -70 0 0 0.18 0.18 {}
T {0.8 pF into the
folding node f2.
Miller to a and b
left 40 deg in the
clamped loop} 2660 -400 0 0 0.18 0.18 {}
T {0.8 pF into s8} 2660 80 0 0 0.18 0.18 {}
T {R_F 200 kOhm, 16 x
12.5 kOhm} 3520 -140 0 0 0.18 0.18 {}
T {C_F 0.375 pF, R_F C_F pole
near 2.1 MHz: it holds the
response flat over the X
loop peaking near 3 MHz} 3300 -70 0 0 0.18 0.18 {}
T {Power-down: PMOS lines to vdd, NMOS lines to vss} 3500 -720 0 0 0.4 0.4 {}
T {rails the output PMOS} 4630 -480 0 0 0.18 0.18 {}
T {rails the output NMOS} 4870 160 0 0 0.18 0.18 {}
C {iopin.sym} -160 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 200 0 1 {name=p2 lab=vss}
C {iopin.sym} 3300 -100 0 1 {name=p3 lab=sum}
C {ipin.sym} 2260 -300 0 1 {name=p4 lab=vmid}
C {opin.sym} 3100 -200 0 0 {name=p5 lab=out}
C {iopin.sym} 3300 -300 0 1 {name=p6 lab=fb}
C {iopin.sym} -160 -460 0 1 {name=p7 lab=ib}
C {ipin.sym} 3500 -460 0 0 {name=p8 lab=en_h}
C {ipin.sym} 3500 60 0 0 {name=p9 lab=en_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MPB l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -520 0 0 {name=MPC1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -520 0 0 {name=MPC3 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -520 0 0 {name=MPC2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -520 0 0 {name=MPR1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -520 0 0 {name=MPV l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -40 0 0 {name=MNR2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=MNR1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -40 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 260 40 0 0 {name=w2 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 120 0 0 {name=MNV l=0.55u w=0.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -360 0 0 {name=MPR2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 120 0 0 {name=MNS1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MNS2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1160 60 0 0 {name=w3 sig_type=std_logic lab=nb}
C {lab_wire.sym} 980 -420 0 0 {name=w4 sig_type=std_logic lab=p1}
C {lab_pin.sym} 980 -360 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 260 -200 0 0 {name=w6 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 500 -200 0 0 {name=w7 sig_type=std_logic lab=vnc}
C {lab_wire.sym} 980 -200 0 0 {name=w8 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1220 -200 0 0 {name=w9 sig_type=std_logic lab=vpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -520 0 0 {name=M3 l=1u w=70u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -520 0 1 {name=M4 l=1u w=70u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -360 0 0 {name=M5 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -360 0 1 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=MFP l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -200 0 0 {name=MFN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 1 {name=MABP l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -200 0 1 {name=MABN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -40 0 0 {name=M9 l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -40 0 1 {name=M10 l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 120 0 1 {name=M7 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 120 0 0 {name=M8 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -300 0 0 {name=M1 l=1u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -300 0 1 {name=M2 l=1u w=30u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -120 0 0 {name=MNT l=2u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1820 -440 0 0 {name=w10 sig_type=std_logic lab=f1}
C {lab_wire.sym} 2380 -440 0 0 {name=w11 sig_type=std_logic lab=f2}
C {lab_wire.sym} 2100 -200 0 0 {name=w12 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1820 -260 0 0 {name=w13 sig_type=std_logic lab=d5}
C {lab_wire.sym} 1820 40 0 0 {name=w14 sig_type=std_logic lab=s7}
C {lab_wire.sym} 2840 -360 0 0 {name=w15 sig_type=std_logic lab=a}
C {lab_wire.sym} 2840 0 0 0 {name=w16 sig_type=std_logic lab=b}
C {lab_wire.sym} 1920 0 0 0 {name=w17 sig_type=std_logic lab=d9}
C {lab_wire.sym} 2380 40 0 0 {name=w18 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1780 -520 0 0 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1780 -360 0 0 {name=l20 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1780 -200 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 -40 0 0 {name=l22 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1540 -200 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2060 -120 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2420 -520 0 1 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 -360 0 1 {name=l26 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2420 -200 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 -40 0 1 {name=l28 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2660 -200 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1960 -300 0 0 {name=l30 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1820 -360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -360 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -40 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -300 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -40 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -520 0 0 {name=MOP l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 120 0 0 {name=MON l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 -440 1 0 {name=CCA model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 40 1 0 {name=CCB model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3400 -200 0 0 {name=CF model=cap_cmim w=15.8u l=15.8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3560 -200 0 0 {name=RF[15:0] w=2u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3560 -230 0 1 {name=l41 sig_type=std_logic lab=fb,rf[1:15]}
C {lab_pin.sym} 3560 -170 0 1 {name=l42 sig_type=std_logic lab=rf[1:15],sum}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 -520 0 0 {name=MXIB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -490 0 1 {name=l43 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -520 0 0 {name=MXPC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -490 0 1 {name=l44 sig_type=std_logic lab=vpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -520 0 0 {name=MXBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -490 0 1 {name=l45 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -520 0 0 {name=MXP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -490 0 1 {name=l46 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -520 0 0 {name=MXA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 -490 0 1 {name=l47 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 120 0 0 {name=MXNB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 90 0 1 {name=l48 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 120 0 0 {name=MXNC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 90 0 1 {name=l49 sig_type=std_logic lab=vnc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 120 0 0 {name=MXBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 90 0 1 {name=l50 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 120 0 0 {name=MXN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 90 0 1 {name=l51 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 120 0 0 {name=MXD9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 90 0 1 {name=l52 sig_type=std_logic lab=d9}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 120 0 0 {name=MXB l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4940 90 0 1 {name=l53 sig_type=std_logic lab=b}
N -160 -600 20 -600 {lab=vdd}
N 20 -600 260 -600 {lab=vdd}
N 260 -600 500 -600 {lab=vdd}
N 500 -600 740 -600 {lab=vdd}
N 740 -600 980 -600 {lab=vdd}
N 980 -600 1220 -600 {lab=vdd}
N 1220 -600 1820 -600 {lab=vdd}
N 1820 -600 2380 -600 {lab=vdd}
N 2380 -600 2920 -600 {lab=vdd}
N 2920 -600 3660 -600 {lab=vdd}
N 3660 -600 3900 -600 {lab=vdd}
N 3900 -600 4140 -600 {lab=vdd}
N 4140 -600 4380 -600 {lab=vdd}
N 4380 -600 4620 -600 {lab=vdd}
N -160 200 260 200 {lab=vss}
N 260 200 500 200 {lab=vss}
N 500 200 740 200 {lab=vss}
N 740 200 980 200 {lab=vss}
N 980 200 1220 200 {lab=vss}
N 1220 200 1820 200 {lab=vss}
N 1820 200 2100 200 {lab=vss}
N 2100 200 2380 200 {lab=vss}
N 2380 200 2920 200 {lab=vss}
N 2920 200 3660 200 {lab=vss}
N 3660 200 3900 200 {lab=vss}
N 3900 200 4140 200 {lab=vss}
N 4140 200 4380 200 {lab=vss}
N 4380 200 4620 200 {lab=vss}
N 4620 200 4860 200 {lab=vss}
N 20 -550 20 -600 {lab=vdd}
N 20 -520 20 -550 {lab=vdd}
N 260 -550 260 -600 {lab=vdd}
N 260 -520 260 -550 {lab=vdd}
N 500 -550 500 -600 {lab=vdd}
N 500 -520 500 -550 {lab=vdd}
N 740 -550 740 -600 {lab=vdd}
N 740 -520 740 -550 {lab=vdd}
N 980 -550 980 -600 {lab=vdd}
N 980 -520 980 -550 {lab=vdd}
N 1220 -550 1220 -600 {lab=vdd}
N 1220 -520 1220 -550 {lab=vdd}
N -20 -520 -40 -520 {lab=ib}
N -40 -520 -40 -460 {lab=ib}
N 220 -520 200 -520 {lab=ib}
N 200 -520 200 -460 {lab=ib}
N 460 -520 440 -520 {lab=ib}
N 440 -520 440 -460 {lab=ib}
N 700 -520 680 -520 {lab=ib}
N 680 -520 680 -460 {lab=ib}
N -160 -460 -40 -460 {lab=ib}
N -40 -460 20 -460 {lab=ib}
N 20 -460 200 -460 {lab=ib}
N 200 -460 440 -460 {lab=ib}
N 440 -460 680 -460 {lab=ib}
N 20 -490 20 -460 {lab=ib}
N 260 -490 260 -90 {lab=vbn}
N 260 -90 260 -70 {lab=vbn}
N 220 -40 200 -40 {lab=vbn}
N 200 -40 200 -90 {lab=vbn}
N 200 -90 260 -90 {lab=vbn}
N 260 -10 260 70 {lab=n1}
N 260 70 260 90 {lab=n1}
N 220 120 200 120 {lab=n1}
N 200 120 200 70 {lab=n1}
N 200 70 260 70 {lab=n1}
N 260 120 260 150 {lab=vss}
N 260 150 260 200 {lab=vss}
N 500 -490 500 70 {lab=vnc}
N 500 70 500 90 {lab=vnc}
N 460 120 440 120 {lab=vnc}
N 440 120 440 70 {lab=vnc}
N 440 70 500 70 {lab=vnc}
N 500 120 500 150 {lab=vss}
N 500 150 500 200 {lab=vss}
N 740 -490 740 60 {lab=nb}
N 740 60 740 90 {lab=nb}
N 740 120 740 150 {lab=vss}
N 740 150 740 200 {lab=vss}
N 700 120 680 120 {lab=nb}
N 680 120 680 60 {lab=nb}
N 940 120 920 120 {lab=nb}
N 920 120 920 60 {lab=nb}
N 1180 120 1160 120 {lab=nb}
N 1160 120 1160 60 {lab=nb}
N 680 60 740 60 {lab=nb}
N 740 60 920 60 {lab=nb}
N 920 60 1160 60 {lab=nb}
N 940 -520 920 -520 {lab=p1}
N 920 -520 920 -470 {lab=p1}
N 920 -470 980 -470 {lab=p1}
N 980 -490 980 -470 {lab=p1}
N 980 -470 980 -390 {lab=p1}
N 940 -360 920 -360 {lab=vbp}
N 920 -360 920 -310 {lab=vbp}
N 920 -310 980 -310 {lab=vbp}
N 980 -330 980 -310 {lab=vbp}
N 980 -310 980 90 {lab=vbp}
N 980 120 980 150 {lab=vss}
N 980 150 980 200 {lab=vss}
N 1220 120 1220 150 {lab=vss}
N 1220 150 1220 200 {lab=vss}
N 1180 -520 1160 -520 {lab=vpc}
N 1160 -520 1160 -470 {lab=vpc}
N 1160 -470 1220 -470 {lab=vpc}
N 1220 -490 1220 -470 {lab=vpc}
N 1220 -470 1220 90 {lab=vpc}
N 1820 -550 1820 -600 {lab=vdd}
N 1820 -520 1820 -550 {lab=vdd}
N 2380 -550 2380 -600 {lab=vdd}
N 2380 -520 2380 -550 {lab=vdd}
N 1820 150 1820 200 {lab=vss}
N 1820 120 1820 150 {lab=vss}
N 2380 150 2380 200 {lab=vss}
N 2380 120 2380 150 {lab=vss}
N 2100 -90 2100 200 {lab=vss}
N 2100 -120 2100 -90 {lab=vss}
N 1820 -490 1820 -440 {lab=f1}
N 1820 -440 1820 -390 {lab=f1}
N 2380 -490 2380 -440 {lab=f2}
N 2380 -440 2380 -390 {lab=f2}
N 1820 -330 1820 -260 {lab=d5}
N 1820 -260 1820 -230 {lab=d5}
N 2380 -330 2380 -260 {lab=a}
N 2380 -260 2380 -230 {lab=a}
N 1820 -170 1820 -140 {lab=d9}
N 1820 -140 1820 -70 {lab=d9}
N 2380 -170 2380 -140 {lab=b}
N 2380 -140 2380 -70 {lab=b}
N 1820 -10 1820 90 {lab=s7}
N 2380 -10 2380 40 {lab=s8}
N 2380 40 2380 90 {lab=s8}
N 2000 -330 2000 -440 {lab=f1}
N 2000 -440 1820 -440 {lab=f1}
N 2200 -330 2200 -440 {lab=f2}
N 2200 -440 2380 -440 {lab=f2}
N 2000 -270 2000 -240 {lab=tail}
N 2000 -240 2100 -240 {lab=tail}
N 2100 -240 2200 -240 {lab=tail}
N 2200 -240 2200 -270 {lab=tail}
N 2100 -240 2100 -150 {lab=tail}
N 1580 -230 1580 -260 {lab=d5}
N 1580 -260 1820 -260 {lab=d5}
N 1580 -170 1580 -140 {lab=d9}
N 1580 -140 1820 -140 {lab=d9}
N 1820 -140 1920 -140 {lab=d9}
N 1920 -140 1920 120 {lab=d9}
N 1860 120 1920 120 {lab=d9}
N 1920 120 2340 120 {lab=d9}
N 2620 -230 2620 -260 {lab=a}
N 2620 -260 2380 -260 {lab=a}
N 2620 -260 2840 -260 {lab=a}
N 2840 -260 2840 -520 {lab=a}
N 2840 -520 2880 -520 {lab=a}
N 2240 -300 2260 -300 {lab=vmid}
N 2920 -550 2920 -600 {lab=vdd}
N 2920 -520 2920 -550 {lab=vdd}
N 2920 150 2920 200 {lab=vss}
N 2920 120 2920 150 {lab=vss}
N 2620 -170 2620 -140 {lab=b}
N 2620 -140 2380 -140 {lab=b}
N 2620 -140 2840 -140 {lab=b}
N 2840 -140 2840 120 {lab=b}
N 2840 120 2880 120 {lab=b}
N 2920 -490 2920 -440 {lab=out}
N 2920 -440 2920 -200 {lab=out}
N 2920 -200 2920 40 {lab=out}
N 2920 40 2920 90 {lab=out}
N 2380 -440 2670 -440 {lab=f2}
N 2730 -440 2920 -440 {lab=out}
N 2380 40 2670 40 {lab=s8}
N 2730 40 2920 40 {lab=out}
N 2920 -200 3100 -200 {lab=out}
N 3300 -300 3400 -300 {lab=fb}
N 3400 -300 3400 -230 {lab=fb}
N 3300 -100 3400 -100 {lab=sum}
N 3400 -100 3400 -170 {lab=sum}
N 3660 -550 3660 -600 {lab=vdd}
N 3660 -520 3660 -550 {lab=vdd}
N 3620 -520 3600 -520 {lab=en_h}
N 3600 -520 3600 -460 {lab=en_h}
N 3660 -490 3740 -490 {lab=ib}
N 3900 -550 3900 -600 {lab=vdd}
N 3900 -520 3900 -550 {lab=vdd}
N 3860 -520 3840 -520 {lab=en_h}
N 3840 -520 3840 -460 {lab=en_h}
N 3900 -490 3980 -490 {lab=vpc}
N 4140 -550 4140 -600 {lab=vdd}
N 4140 -520 4140 -550 {lab=vdd}
N 4100 -520 4080 -520 {lab=en_h}
N 4080 -520 4080 -460 {lab=en_h}
N 4140 -490 4220 -490 {lab=vbp}
N 4380 -550 4380 -600 {lab=vdd}
N 4380 -520 4380 -550 {lab=vdd}
N 4340 -520 4320 -520 {lab=en_h}
N 4320 -520 4320 -460 {lab=en_h}
N 4380 -490 4460 -490 {lab=p1}
N 4620 -550 4620 -600 {lab=vdd}
N 4620 -520 4620 -550 {lab=vdd}
N 4580 -520 4560 -520 {lab=en_h}
N 4560 -520 4560 -460 {lab=en_h}
N 4620 -490 4700 -490 {lab=a}
N 3500 -460 3600 -460 {lab=en_h}
N 3600 -460 3840 -460 {lab=en_h}
N 3840 -460 4080 -460 {lab=en_h}
N 4080 -460 4320 -460 {lab=en_h}
N 4320 -460 4560 -460 {lab=en_h}
N 3660 150 3660 200 {lab=vss}
N 3660 120 3660 150 {lab=vss}
N 3620 120 3600 120 {lab=en_hb}
N 3600 120 3600 60 {lab=en_hb}
N 3660 90 3740 90 {lab=nb}
N 3900 150 3900 200 {lab=vss}
N 3900 120 3900 150 {lab=vss}
N 3860 120 3840 120 {lab=en_hb}
N 3840 120 3840 60 {lab=en_hb}
N 3900 90 3980 90 {lab=vnc}
N 4140 150 4140 200 {lab=vss}
N 4140 120 4140 150 {lab=vss}
N 4100 120 4080 120 {lab=en_hb}
N 4080 120 4080 60 {lab=en_hb}
N 4140 90 4220 90 {lab=vbn}
N 4380 150 4380 200 {lab=vss}
N 4380 120 4380 150 {lab=vss}
N 4340 120 4320 120 {lab=en_hb}
N 4320 120 4320 60 {lab=en_hb}
N 4380 90 4460 90 {lab=n1}
N 4620 150 4620 200 {lab=vss}
N 4620 120 4620 150 {lab=vss}
N 4580 120 4560 120 {lab=en_hb}
N 4560 120 4560 60 {lab=en_hb}
N 4620 90 4700 90 {lab=d9}
N 4860 150 4860 200 {lab=vss}
N 4860 120 4860 150 {lab=vss}
N 4820 120 4800 120 {lab=en_hb}
N 4800 120 4800 60 {lab=en_hb}
N 4860 90 4940 90 {lab=b}
N 3500 60 3600 60 {lab=en_hb}
N 3600 60 3840 60 {lab=en_hb}
N 3840 60 4080 60 {lab=en_hb}
N 4080 60 4320 60 {lab=en_hb}
N 4320 60 4560 60 {lab=en_hb}
N 4560 60 4800 60 {lab=en_hb}
