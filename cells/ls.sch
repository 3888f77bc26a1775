v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vddl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=in}
C {opin.sym} -300 -320 0 1 {name=p5 lab=out}
C {opin.sym} -300 -300 0 1 {name=p6 lab=outb}
T {input inverter} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vddl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {hv devices on vddl} 120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {latch} 380 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=vss}
T {pull-downs win with 0.3 V overdrive at ss, 0 C, vddl 1.08 V} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=MN2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l13 lab=y}
C {lab_pin.sym} 400 160 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 440 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l17 lab=x}
C {lab_pin.sym} 400 320 0 0 {name=l18 lab=y}
C {lab_pin.sym} 440 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 440 320 0 1 {name=l20 lab=vdd}
T {weak latch} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 1 {name=l21 lab=y}
C {lab_pin.sym} 400 480 0 0 {name=l22 lab=x}
C {lab_pin.sym} 440 450 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 440 480 0 1 {name=l24 lab=vdd}
T {output buffers} 800 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MO1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l25 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 860 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l28 lab=vdd}
T {drives 1 pF of switch gates} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 160 0 0 {name=MO2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l29 lab=out}
C {lab_pin.sym} 820 160 0 0 {name=l30 lab=x}
C {lab_pin.sym} 860 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 860 160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MO3 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l33 lab=outb}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=y}
C {lab_pin.sym} 860 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 860 320 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MO4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 820 480 0 0 {name=l38 lab=y}
C {lab_pin.sym} 860 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l40 lab=vss}
