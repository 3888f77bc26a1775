v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ls} -200 -400 0 0 0.5 0.5 {}
T {input inverter,
hv devices on vddl} -120 -330 0 0 0.2 0.2 {}
T {weak latch} 360 -330 0 0 0.2 0.2 {}
T {pull-downs win with 0.3 V overdrive
at ss, 0 C, vddl 1.08 V} 300 260 0 0 0.2 0.2 {}
T {drive 1 pF of switch gates} 700 -330 0 0 0.2 0.2 {}
C {iopin.sym} -200 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 220 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -180 0 1 {name=p3 lab=vddl}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=in}
C {opin.sym} 1100 -160 0 0 {name=p5 lab=out}
C {opin.sym} 1100 10 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MI1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -80 0 1 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -80 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 0 0 {name=MO1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MO2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -80 0 0 {name=MO3 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MO4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 80 -20 1 0 {name=w1 sig_type=std_logic lab=inb}
C {lab_wire.sym} 560 40 1 0 {name=w2 sig_type=std_logic lab=x}
C {lab_wire.sym} 600 -30 1 0 {name=w3 sig_type=std_logic lab=y}
N 20 -110 20 -80 {}
N 20 -180 20 -110 {}
N 20 40 20 70 {}
N 20 70 20 220 {}
N 20 -50 20 -20 {lab=inb}
N 20 -20 20 10 {lab=inb}
N -20 -80 -20 -20 {lab=in}
N -20 -20 -20 40 {lab=in}
N -20 40 -20 100 {lab=in}
N -200 -20 -20 -20 {lab=in}
N 320 -110 320 -80 {}
N 320 -240 320 -110 {}
N 520 -110 520 -80 {}
N 520 -240 520 -110 {}
N 320 100 320 130 {}
N 320 130 320 220 {}
N 520 100 520 130 {}
N 520 130 520 220 {}
N 320 -50 320 -20 {lab=x}
N 320 -20 320 40 {lab=x}
N 320 40 320 70 {lab=x}
N 520 -50 520 -30 {lab=y}
N 520 -30 520 0 {lab=y}
N 520 0 520 70 {lab=y}
N 320 -20 440 -20 {lab=x}
N 440 -80 440 -20 {lab=x}
N 440 -80 480 -80 {lab=x}
N 400 0 520 0 {lab=y}
N 400 -80 400 0 {lab=y}
N 360 -80 400 -80 {lab=y}
N -20 100 280 100 {lab=in}
N 20 -20 80 -20 {lab=inb}
N 80 -20 120 -20 {lab=inb}
N 120 -20 120 160 {lab=inb}
N 120 160 460 160 {lab=inb}
N 460 100 460 160 {lab=inb}
N 460 100 480 100 {lab=inb}
N 720 -110 720 -80 {}
N 720 -240 720 -110 {}
N 920 -110 920 -80 {}
N 920 -240 920 -110 {}
N 720 100 720 130 {}
N 720 130 720 220 {}
N 920 100 920 130 {}
N 920 130 920 220 {}
N 680 -80 680 40 {lab=x}
N 680 40 680 100 {lab=x}
N 320 40 560 40 {lab=x}
N 560 40 680 40 {lab=x}
N 880 -80 880 -30 {lab=y}
N 880 -30 880 100 {lab=y}
N 520 -30 600 -30 {lab=y}
N 600 -30 880 -30 {lab=y}
N 720 -50 720 10 {lab=out}
N 720 10 720 70 {lab=out}
N 920 -50 920 10 {lab=outb}
N 920 10 920 70 {lab=outb}
N 720 10 760 10 {lab=out}
N 760 -160 760 10 {lab=out}
N 760 -160 1100 -160 {lab=out}
N 920 10 1100 10 {lab=outb}
N -200 -240 320 -240 {lab=vdd}
N 320 -240 520 -240 {lab=vdd}
N 520 -240 720 -240 {lab=vdd}
N 720 -240 920 -240 {lab=vdd}
N -200 -180 20 -180 {lab=vddl}
N -200 220 20 220 {lab=vss}
N 20 220 320 220 {lab=vss}
N 320 220 520 220 {lab=vss}
N 520 220 720 220 {lab=vss}
N 720 220 920 220 {lab=vss}
