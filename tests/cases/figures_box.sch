v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {two
lines} 100 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
N -300 0 500 0 {lab=vdd}
N 500 0 500 400 {lab=vdd}
