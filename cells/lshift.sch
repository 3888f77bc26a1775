v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 220 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 460 90 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -100 0 0 {name=p3 lab=in}
C {opin.sym} 460 -40 0 0 {name=p4 lab=out}
C {ipin.sym} 100 20 0 0 {name=p5 lab=nbias}
C {ipin.sym} 100 140 0 0 {name=p6 lab=en_hb}
N 220 -200 220 -130 {lab=vdd}
N 100 -100 180 -100 {lab=in}
N 220 -70 220 -10 {lab=out}
N 220 -40 460 -40 {lab=out}
N 380 -40 380 -10 {lab=out}
N 100 20 180 20 {lab=nbias}
N 220 50 220 90 {lab=vss}
N 380 50 380 90 {lab=vss}
N 220 90 460 90 {lab=vss}
N 220 20 220 50 {lab=vss}
N 380 20 380 50 {lab=vss}
N 220 -100 260 -100 {lab=vss}
N 100 140 300 140 {lab=en_hb}
N 300 140 300 20 {lab=en_hb}
N 300 20 340 20 {lab=en_hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=ML l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
T {follower: out sits one Vgs below in, so the sink gate moves} 0 -250 0 0 0.2 0.2 {}
T {over the X range while the follower drain keeps its headroom} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=MNL l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA from nbias, as MNB} 10 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 20 0 0 {name=MXN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the sink gate at vss in power-down} 400 10 0 0 0.2 0.2 {}
