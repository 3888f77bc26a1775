* DC drive of the mismatch benches: one sweep of vstate walks the weight states, and vx steps the input
* of the channel whose state it is. Every other state is the zero state, so each point moves one channel's
* gates by 0.25 V from the point before and is solved from it.
*
*   state     0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16
*   channel       1   1   1       2   2   2       3   3   3       4   4   4
*   w         0  -1   0  +1   0  -1   0  +1   0  -1   0  +1   0  -1   0  +1   0

vstate state 0 0
vx x 0 0

* inputs at B, plus x on the channel being stepped
bin1 in1_src 0 v=0.8 + v(x) * pwl(v(state), -1, 0, 0, 0, 1, 1, 3, 1, 4, 0, 17, 0)
bin2 in2_src 0 v=0.8 + v(x) * pwl(v(state), -1, 0, 4, 0, 5, 1, 7, 1, 8, 0, 17, 0)
bin3 in3_src 0 v=0.8 + v(x) * pwl(v(state), -1, 0, 8, 0, 9, 1, 11, 1, 12, 0, 17, 0)
bin4 in4_src 0 v=0.8 + v(x) * pwl(v(state), -1, 0, 12, 0, 13, 1, 15, 1, 16, 0, 17, 0)
rin1 in1_src in1 1k
rin2 in2_src in2 1k
rin3 in3_src in3 1k
rin4 in4_src in4 1k

* weight differences d = 0.25 w, gates centred on 2.75 V
bwd1 wd1 0 v=pwl(v(state), -1, 0, 0, 0, 1, -0.25, 2, 0, 3, 0.25, 4, 0, 17, 0)
bwd2 wd2 0 v=pwl(v(state), -1, 0, 4, 0, 5, -0.25, 6, 0, 7, 0.25, 8, 0, 17, 0)
bwd3 wd3 0 v=pwl(v(state), -1, 0, 8, 0, 9, -0.25, 10, 0, 11, 0.25, 12, 0, 17, 0)
bwd4 wd4 0 v=pwl(v(state), -1, 0, 12, 0, 13, -0.25, 14, 0, 15, 0.25, 16, 0, 17, 0)
vwc wc 0 2.75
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
