v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 0 -100 0 -80 {}
T {vdd} -10 -76 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
T {vss} -10 62 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
T {x1} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -36 -80 -36 {}
T {x2} -75 -42 0 0 0.2 0.2 {}
L 7 -100 -12 -80 -12 {}
T {b} -75 -18 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
T {z} 75 -6 0 1 0.2 0.2 {}
L 7 -100 12 -80 12 {}
T {ib} -75 6 0 0 0.2 0.2 {}
L 7 -100 36 -80 36 {}
T {en_h} -75 30 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {en_hb} -75 54 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {drain1} 75 -66 0 1 0.2 0.2 {}
L 7 80 -36 100 -36 {}
T {sink1} 75 -42 0 1 0.2 0.2 {}
L 7 80 24 100 24 {}
T {drain2} 75 18 0 1 0.2 0.2 {}
L 7 80 48 100 48 {}
T {sink2} 75 42 0 1 0.2 0.2 {}
L 7 80 72 100 72 {}
T {nbias} 75 66 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=x1 dir=inout}
B 5 -102.5 -38.5 -97.5 -33.5 {name=x2 dir=inout}
B 5 -102.5 -14.5 -97.5 -9.5 {name=b dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=z dir=inout}
B 5 -102.5 9.5 -97.5 14.5 {name=ib dir=inout}
B 5 -102.5 33.5 -97.5 38.5 {name=en_h dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=en_hb dir=in}
B 5 97.5 69.5 102.5 74.5 {name=nbias dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=drain1 dir=inout}
B 5 97.5 21.5 102.5 26.5 {name=drain2 dir=inout}
B 5 97.5 -38.5 102.5 -33.5 {name=sink1 dir=inout}
B 5 97.5 45.5 102.5 50.5 {name=sink2 dir=inout}
T {@symname} -25 -10 0 0 0.3 0.3 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
