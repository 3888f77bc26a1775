pins: every pin's DC current in power-down, inputs and weight gates at the ends of their ranges
.include $ROOT/spice/camdcc.spice

* Every pin is fed through a 0 V source named vp_PIN, + on the bench's side, so i(vp_PIN) is the
* current into the pin.
vdd vdd_rail 0 {vdd}
vp_vdd vdd_rail vdd 0
vddl vddl_rail 0 {vddl}
vp_vddl vddl_rail vddl 0
vp_vss 0 vss 0

* reference mirror on a rail of its own, so vdd's current is the macro's alone
vrefsup refsup 0 {vdd}
iref_set refd 0 10u
xrefd refd refd refsup refsup sg13_hv_pmos w=20u l=8u ng=2 m=1
xrefo iref_o refd refsup refsup sg13_hv_pmos w=20u l=8u ng=2 m=1
cref refd refsup 5p
vp_iref iref_o iref 0

vvb_src vb_src 0 0.8
rvb vb_src vb_r 1k
vp_vb vb_r vb 0

* power-down as the sequencer leaves it in OFF: en low, clamp high, from 1.2 V cells
ven en_src 0 0
vclamp clamp_src 0 {vddl}
ren en_src en_r 2k
rclamp clamp_src clamp_r 2k
vp_en en_r en 0
vp_clamp clamp_r clamp 0

vp_out out out_load 0
cload out_load 0 2p

* Twenty states of 30 us: in power-down the array's X side floats and settles with a time constant of
* about 2.5 us (tt). Inputs step every state: all at 0.3 V, all at 1.3 V, in1 and in3 at 0.3 V with in2
* and in4 at 1.3 V, then the reverse. Weight gates step every four states: wp 3.0 and wn 2.5 V, wp 2.5
* and wn 3.0 V, both 3.0 V, both 2.5 V, then channels 1 and 3 at +1 with channels 2 and 4 at -1.
vin13 in13_src 0 pulse(0.3 1.3 30u 10n 10n 29.99u 60u)
vin24 in24_src 0 pulse(0.3 1.3 30u 10n 10n 59.99u 120u)
vwp13 wp13_src 0 pwl(0 3 120u 3 120.01u 2.5 240u 2.5 240.01u 3 360u 3 360.01u 2.5 480u 2.5 480.01u 3)
vwn13 wn13_src 0 pwl(0 2.5 120u 2.5 120.01u 3 360u 3 360.01u 2.5)
vwp24 wp24_src 0 pwl(0 3 120u 3 120.01u 2.5 240u 2.5 240.01u 3 360u 3 360.01u 2.5)
vwn24 wn24_src 0 pwl(0 2.5 120u 2.5 120.01u 3 360u 3 360.01u 2.5 480u 2.5 480.01u 3)

rin1 in13_src in1_r 1k
rin2 in24_src in2_r 1k
rin3 in13_src in3_r 1k
rin4 in24_src in4_r 1k
vp_in1 in1_r in1 0
vp_in2 in2_r in2 0
vp_in3 in3_r in3 0
vp_in4 in4_r in4 0

rwp1 wp13_src wp1_r 1k
rwp2 wp24_src wp2_r 1k
rwp3 wp13_src wp3_r 1k
rwp4 wp24_src wp4_r 1k
rwn1 wn13_src wn1_r 1k
rwn2 wn24_src wn2_r 1k
rwn3 wn13_src wn3_r 1k
rwn4 wn24_src wn4_r 1k
vp_wp1 wp1_r wp1 0
vp_wp2 wp2_r wp2 0
vp_wp3 wp3_r wp3 0
vp_wp4 wp4_r wp4 0
vp_wn1 wn1_r wn1 0
vp_wn2 wn2_r wn2 0
vp_wn3 wn3_r wn3 0
vp_wn4 wn4_r wn4 0

xdut vdd vss vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out camdcc

* Transients start from a power-on with every node at 0 V, as in the supply bench: the operating point
* in power-down is ill-conditioned.
.control
save i(vp_vdd) i(vp_vss) i(vp_vddl) i(vp_in1) i(vp_in2) i(vp_in3) i(vp_in4) i(vp_wp1) i(vp_wp2) i(vp_wp3)
+ i(vp_wp4) i(vp_wn1) i(vp_wn2) i(vp_wn3) i(vp_wn4) i(vp_vb) i(vp_iref) i(vp_en) i(vp_clamp) i(vp_out) v(out)
tran 10n 600u 0 100n uic
wrdata pins.txt i(vp_vdd) i(vp_vss) i(vp_vddl) i(vp_in1) i(vp_in2) i(vp_in3) i(vp_in4) i(vp_wp1) i(vp_wp2)
+ i(vp_wp3) i(vp_wp4) i(vp_wn1) i(vp_wn2) i(vp_wn3) i(vp_wn4) i(vp_vb) i(vp_iref) i(vp_en) i(vp_clamp)
+ i(vp_out) v(out)
.endc
.end
