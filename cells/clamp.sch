v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clamp} -600 -420 0 0 0.5 0.5 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=sum}
C {opin.sym} -600 -180 0 0 {name=p5 lab=vmid}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=clamp_h}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=clamp_hb}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=en_h}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=en_hb}
T {Hold logic} -260 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MLP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l1 lab=clamp_h}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=holdb}
C {lab_pin.sym} -180 -300 0 1 {name=l3 lab=vdd}
T {holdb = not (clamp_h and en_h)} -260 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=MLP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 200 -300 0 0 {name=l5 lab=en_h}
C {lab_pin.sym} 240 -270 0 1 {name=l6 lab=holdb}
C {lab_pin.sym} 240 -300 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -300 0 0 {name=MLN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l8 lab=holdb}
C {lab_pin.sym} 620 -300 0 0 {name=l9 lab=clamp_h}
C {lab_pin.sym} 660 -270 0 1 {name=l10 lab=nl}
C {lab_pin.sym} 660 -300 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -300 0 0 {name=MLN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=l12 lab=nl}
C {lab_pin.sym} 1040 -300 0 0 {name=l13 lab=en_h}
C {lab_pin.sym} 1080 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1080 -300 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -300 0 0 {name=MLP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1460 -300 0 0 {name=l17 lab=clamp_hb}
C {lab_pin.sym} 1500 -270 0 1 {name=l18 lab=pl}
C {lab_pin.sym} 1500 -300 0 1 {name=l19 lab=vdd}
T {hold = not (clamp_hb or en_hb)} 1420 -250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -20 0 0 {name=MLP4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l20 lab=pl}
C {lab_pin.sym} -220 -20 0 0 {name=l21 lab=en_hb}
C {lab_pin.sym} -180 10 0 1 {name=l22 lab=hold}
C {lab_pin.sym} -180 -20 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -20 0 0 {name=MLN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -50 0 1 {name=l24 lab=hold}
C {lab_pin.sym} 200 -20 0 0 {name=l25 lab=clamp_hb}
C {lab_pin.sym} 240 10 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 240 -20 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -20 0 0 {name=MLN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -50 0 1 {name=l28 lab=hold}
C {lab_pin.sym} 620 -20 0 0 {name=l29 lab=en_hb}
C {lab_pin.sym} 660 10 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 660 -20 0 1 {name=l31 lab=vss}
T {Bypass and pull-downs} -260 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 380 0 0 {name=MBN l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 350 0 1 {name=l32 lab=out}
C {lab_pin.sym} -220 380 0 0 {name=l33 lab=hold}
C {lab_pin.sym} -180 410 0 1 {name=l34 lab=sum}
C {lab_pin.sym} -180 380 0 1 {name=l35 lab=vss}
T {R_F bypass, NMOS half} -260 430 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 380 0 0 {name=MBP l=0.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 350 0 1 {name=l36 lab=out}
C {lab_pin.sym} 200 380 0 0 {name=l37 lab=holdb}
C {lab_pin.sym} 240 410 0 1 {name=l38 lab=sum}
C {lab_pin.sym} 240 380 0 1 {name=l39 lab=vdd}
T {R_F bypass, PMOS half} 160 430 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 380 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 350 0 1 {name=l40 lab=out}
C {lab_pin.sym} 620 380 0 0 {name=l41 lab=en_hb}
C {lab_pin.sym} 660 410 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 660 380 0 1 {name=l43 lab=vss}
T {out to vss in power-down, about 3 kOhm} 580 430 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 380 0 0 {name=MVD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 350 0 1 {name=l44 lab=vmid}
C {lab_pin.sym} 1040 380 0 0 {name=l45 lab=en_hb}
C {lab_pin.sym} 1080 410 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1080 380 0 1 {name=l47 lab=vss}
T {vmid to vss in power-down} 1000 430 0 0 0.22 0.22 {}
T {vmid divider} -260 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 780 0 0 {name=MMT l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 750 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -220 780 0 0 {name=l49 lab=en_hb}
C {lab_pin.sym} -180 810 0 1 {name=l50 lab=mt}
C {lab_pin.sym} -180 780 0 1 {name=l51 lab=vdd}
T {one unit of MST} -260 830 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 220 780 0 0 {name=RMT[9:0] w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 750 0 1 {name=l52 lab=mt,rmt[1:9]}
C {lab_pin.sym} 220 810 0 1 {name=l53 lab=rmt[1:9],vmid}
T {main divider, 10 x 12 kOhm a side} 160 830 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=RMB[9:0] w=1u l=46.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 1 {name=l54 lab=vmid,rmb[1:9]}
C {lab_pin.sym} 640 810 0 1 {name=l55 lab=rmb[1:9],mb}
T {bottom units longer by the PMOS-NMOS switch difference} 580 830 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 780 0 0 {name=MMB l=0.5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 750 0 1 {name=l56 lab=mb}
C {lab_pin.sym} 1040 780 0 0 {name=l57 lab=en_h}
C {lab_pin.sym} 1080 810 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1080 780 0 1 {name=l59 lab=vss}
T {one unit of MSB} 1000 830 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1480 780 0 0 {name=CD[3:0] model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l60 lab=vmid}
C {lab_pin.sym} 1480 810 0 1 {name=l61 lab=vss}
T {decoupling, 4 x 1.5 pF} 1420 830 0 0 0.22 0.22 {}
T {Precharge} -260 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1180 0 0 {name=MST[9:0] l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1150 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -220 1180 0 0 {name=l63 lab=holdlb}
C {lab_pin.sym} -180 1210 0 1 {name=l64 lab=pt}
C {lab_pin.sym} -180 1180 0 1 {name=l65 lab=vdd}
T {about 50 Ohm} -260 1230 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 220 1180 0 0 {name=RPT w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1150 0 1 {name=l66 lab=pt}
C {lab_pin.sym} 220 1210 0 1 {name=l67 lab=tap}
T {precharge divider, 12 kOhm a side} 160 1230 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 640 1180 0 0 {name=RPB w=1u l=46.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1150 0 1 {name=l68 lab=tap}
C {lab_pin.sym} 640 1210 0 1 {name=l69 lab=pb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1180 0 0 {name=MSB[9:0] l=0.5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1150 0 1 {name=l70 lab=pb}
C {lab_pin.sym} 1040 1180 0 0 {name=l71 lab=holdl}
C {lab_pin.sym} 1080 1210 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1080 1180 0 1 {name=l73 lab=vss}
T {about 13 Ohm} 1000 1230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1180 0 0 {name=MTN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1150 0 1 {name=l74 lab=tap}
C {lab_pin.sym} 1460 1180 0 0 {name=l75 lab=hold}
C {lab_pin.sym} 1500 1210 0 1 {name=l76 lab=vmid}
C {lab_pin.sym} 1500 1180 0 1 {name=l77 lab=vss}
T {tap switch. It opens before MST and MSB, so their turn-off skew cannot move vmid} 1420 1230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1460 0 0 {name=MTP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1430 0 1 {name=l78 lab=tap}
C {lab_pin.sym} -220 1460 0 0 {name=l79 lab=holdb}
C {lab_pin.sym} -180 1490 0 1 {name=l80 lab=vmid}
C {lab_pin.sym} -180 1460 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1460 0 0 {name=MIP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1430 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 200 1460 0 0 {name=l83 lab=holdb}
C {lab_pin.sym} 240 1490 0 1 {name=l84 lab=holdl}
C {lab_pin.sym} 240 1460 0 1 {name=l85 lab=vdd}
T {late copies for the end switches} 160 1510 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1460 0 0 {name=MIN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1430 0 1 {name=l86 lab=holdl}
C {lab_pin.sym} 620 1460 0 0 {name=l87 lab=holdb}
C {lab_pin.sym} 660 1490 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 660 1460 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1460 0 0 {name=MIP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1430 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1040 1460 0 0 {name=l91 lab=holdl}
C {lab_pin.sym} 1080 1490 0 1 {name=l92 lab=holdlb}
C {lab_pin.sym} 1080 1460 0 1 {name=l93 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1460 0 0 {name=MIN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1430 0 1 {name=l94 lab=holdlb}
C {lab_pin.sym} 1460 1460 0 0 {name=l95 lab=holdl}
C {lab_pin.sym} 1500 1490 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1500 1460 0 1 {name=l97 lab=vss}
