* drive for DC sweeps: inputs x and weight differences d = 0.25 w, each a source of its own, through 1 kOhm
* decks define x1..x4 and w1..w4 before including this file

vin1 in1_src 0 {0.8+x1}
vin2 in2_src 0 {0.8+x2}
vin3 in3_src 0 {0.8+x3}
vin4 in4_src 0 {0.8+x4}
rin1 in1_src in1 1k
rin2 in2_src in2 1k
rin3 in3_src in3 1k
rin4 in4_src in4 1k

* weight gates centred on 2.75 V: one source a channel sets both gates, so a sweep of it steps the weight
vwc wc 0 2.75
vwd1 wd1 0 {0.25*w1}
vwd2 wd2 0 {0.25*w2}
vwd3 wd3 0 {0.25*w3}
vwd4 wd4 0 {0.25*w4}
ewp1 wp1_src wc wd1 0 1
ewp2 wp2_src wc wd2 0 1
ewp3 wp3_src wc wd3 0 1
ewp4 wp4_src wc wd4 0 1
ewn1 wn1_src wc wd1 0 -1
ewn2 wn2_src wc wd2 0 -1
ewn3 wn3_src wc wd3 0 -1
ewn4 wn4_src wc wd4 0 -1
rwp1 wp1_src wp1 1k
rwp2 wp2_src wp2 1k
rwp3 wp3_src wp3 1k
rwp4 wp4_src wp4 1k
rwn1 wn1_src wn1 1k
rwn2 wn2_src wn2 1k
rwn3 wn3_src wn3 1k
rwn4 wn4_src wn4 1k
