* supplies, reference current from its own supply, B through 1 kOhm, output load
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsup refsup 0 3.3
iiref refsup iref 10u
vvb_src vb_src 0 0.8
rvb vb_src vb 1k
cload out 0 2p

xdut vdd 0 vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out camdcc
