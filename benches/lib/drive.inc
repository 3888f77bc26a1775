* static drive: inputs x and weights w as parameters, each through 1 kOhm
* decks define x1..x4, w1..w4, ac1, amp1 and f1 before including this file

vin1 in1_src 0 dc {0.8+x1} ac {ac1} sin({0.8+x1} {amp1} {f1})
vin2 in2_src 0 {0.8+x2}
vin3 in3_src 0 {0.8+x3}
vin4 in4_src 0 {0.8+x4}
rin1 in1_src in1 1k
rin2 in2_src in2 1k
rin3 in3_src in3 1k
rin4 in4_src in4 1k

* weight gates centred on 2.75 V, full weight 0.5 V
vwp1 wp1_src 0 {2.75+0.25*w1}
vwp2 wp2_src 0 {2.75+0.25*w2}
vwp3 wp3_src 0 {2.75+0.25*w3}
vwp4 wp4_src 0 {2.75+0.25*w4}
vwn1 wn1_src 0 {2.75-0.25*w1}
vwn2 wn2_src 0 {2.75-0.25*w2}
vwn3 wn3_src 0 {2.75-0.25*w3}
vwn4 wn4_src 0 {2.75-0.25*w4}
rwp1 wp1_src wp1 1k
rwp2 wp2_src wp2 1k
rwp3 wp3_src wp3 1k
rwp4 wp4_src wp4 1k
rwn1 wn1_src wn1 1k
rwn2 wn2_src wn2 1k
rwn3 wn3_src wn3 1k
rwn4 wn4_src wn4 1k
