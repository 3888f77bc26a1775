* supplies, reference current, B through 1 kOhm, output load
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* The reference is a PMOS mirror output on vdd, so vdd's current counts what flows into iref. The mirror's
* diode branch has a source of its own at the same voltage, so its 10 uA is not counted.
vrefsup refsup 0 {vdd}
iref_set refd 0 10u
xrefd refd refd refsup refsup sg13_hv_pmos w=20u l=8u ng=2 m=1
xrefo iref refd vdd vdd sg13_hv_pmos w=20u l=8u ng=2 m=1
* The mirror's gate is decoupled as a reference's would be: without it, the enable edge at power-on stopped
* some mismatch samples with "timestep too small" at refd.
cref refd refsup 5p

vvb_src vb_src 0 0.8
rvb vb_src vb 1k
cload out 0 2p

xdut vdd 0 vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out camdcc
