* camdcc: four-input analog weighted sum, top level over the leaf cells

* Wire loads are estimated from a floorplan with the array and conveyor in the middle, the buffers along the
* input edge, TIA and clamp at the output edge and bias and level shifters along the control edge (about
* 450 um x 350 um). Each net gets its routed length on Metal2/Metal3 at 0.1 fF/um, plus 10 fF for every pin
* it reaches. A drawn block's pins come with its extracted netlist, so their 10 fF go; the routing stays.

.subckt camdcc vdd vss vddl in1 in2 in3 in4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 vb iref en clamp out

* level shifters
xls_en vdd vss vddl en en_h en_hb ls
xls_clamp vdd vss vddl clamp clamp_h clamp_hb ls

* bias
xbias vdd vss iref en_h en_hb ib_mdcc ib_tia ib_inv1 ib_inv2 ib_inv3 ib_inv4 ib_half1 ib_half2 ib_half3 ib_half4
+ bias

* balanced drive at half swing: inn = vb - x/2 feeds the swapped pair, inp = vb + x/2 the direct one. inv follows
* the tap (2 in + inn) / 3, so the channel sees x + V_os,inv - V_os,half. Each buffer's feedback port is joined
* to its output here, so that the buffer loops break on a net of the top level.
xhalf1 vdd vss in1 vb inn1 inn1 ib_half1 en_h en_hb half
xhalf2 vdd vss in2 vb inn2 inn2 ib_half2 en_h en_hb half
xhalf3 vdd vss in3 vb inn3 inn3 ib_half3 en_h en_hb half
xhalf4 vdd vss in4 vb inn4 inn4 ib_half4 en_h en_hb half
xinv1 vdd vss in1 inn1 inp1 inp1 ib_inv1 en_h en_hb inv
xinv2 vdd vss in2 inn2 inp2 inp2 ib_inv2 en_h en_hb inv
xinv3 vdd vss in3 inn3 inp3 inp3 ib_inv3 en_h en_hb inv
xinv4 vdd vss in4 inn4 inp4 inp4 ib_inv4 en_h en_hb inv

* weight pairs and conveyor
xarray vss inp1 inp2 inp3 inp4 inn1 inn2 inn3 inn4 wp1 wp2 wp3 wp4 wn1 wn2 wn3 wn4 x1 x2 array
xmdcc vdd vss x1 x2 vb sum ib_mdcc en_h en_hb nbias_x drain1 drain2 sink1 sink2 mdcc
* The X level shifts sit outside mdcc, so that the x loop can be broken on a net that survives extraction.
xlshift1 vdd vss drain1 sink1 nbias_x en_hb lshift
xlshift2 vdd vss drain2 sink2 nbias_x en_hb lshift

* output
xtia vdd vss sum vmid out out ib_tia en_h en_hb tia
xclamp vdd vss out sum vmid clamp_h clamp_hb en_h en_hb clamp

* wire loads: routed length at 0.1 fF/um plus 10 fF a pin reached in a block still drawn as a schematic
cw_in1 in1 vss 30f $ 300 um, 2 pins, both in drawn blocks
cw_in2 in2 vss 30f $ 300 um, 2 pins, both in drawn blocks
cw_in3 in3 vss 30f $ 300 um, 2 pins, both in drawn blocks
cw_in4 in4 vss 30f $ 300 um, 2 pins, both in drawn blocks
cw_inn1 inn1 vss 22f $ 200 um and 20 um from out to fb, 4 pins, all in drawn blocks
cw_inn2 inn2 vss 22f $ 200 um and 20 um from out to fb, 4 pins, all in drawn blocks
cw_inn3 inn3 vss 22f $ 200 um and 20 um from out to fb, 4 pins, all in drawn blocks
cw_inn4 inn4 vss 22f $ 200 um and 20 um from out to fb, 4 pins, all in drawn blocks
cw_inp1 inp1 vss 22f $ 200 um and 20 um from out to fb, 3 pins, all in drawn blocks
cw_inp2 inp2 vss 22f $ 200 um and 20 um from out to fb, 3 pins, all in drawn blocks
cw_inp3 inp3 vss 22f $ 200 um and 20 um from out to fb, 3 pins, all in drawn blocks
cw_inp4 inp4 vss 22f $ 200 um and 20 um from out to fb, 3 pins, all in drawn blocks
cw_wp1 wp1 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wp2 wp2 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wp3 wp3 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wp4 wp4 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wn1 wn1 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wn2 wn2 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wn3 wn3 vss 30f $ 300 um, 1 pin, in a drawn block
cw_wn4 wn4 vss 30f $ 300 um, 1 pin, in a drawn block
cw_x1 x1 vss 15f $ 150 um, 2 pins, both in drawn blocks
cw_x2 x2 vss 15f $ 150 um, 2 pins, both in drawn blocks
cw_drain1 drain1 vss 5f $ 50 um, 2 pins, both in drawn blocks
cw_drain2 drain2 vss 5f $ 50 um, 2 pins, both in drawn blocks
cw_sink1 sink1 vss 5f $ 50 um, 2 pins, both in drawn blocks
cw_sink2 sink2 vss 5f $ 50 um, 2 pins, both in drawn blocks
cw_nbias_x nbias_x vss 10f $ 100 um, 3 pins, all in drawn blocks
cw_vb vb vss 40f $ 400 um, 5 pins, all in drawn blocks
cw_sum sum vss 20f $ 100 um, 3 pins, 2 in drawn blocks
cw_vmid vmid vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_out out vss 40f $ 300 um and 20 um from out to fb, 3 pins, 2 in a drawn block
cw_ib_mdcc ib_mdcc vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_tia ib_tia vss 40f $ 300 um, 2 pins, 1 in a drawn block
cw_ib_inv1 ib_inv1 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_inv2 ib_inv2 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_inv3 ib_inv3 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_inv4 ib_inv4 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_half1 ib_half1 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_half2 ib_half2 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_half3 ib_half3 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_ib_half4 ib_half4 vss 30f $ 200 um, 2 pins, 1 in a drawn block
cw_en_h en_h vss 150f $ 1200 um, 13 pins, 10 in drawn blocks
cw_en_hb en_hb vss 150f $ 1200 um, 15 pins, 12 in drawn blocks
cw_iref iref vss 40f $ 300 um, 1 pin
cw_en en vss 30f $ 200 um, 1 pin
cw_clamp clamp vss 30f $ 200 um, 1 pin
cw_clamp_h clamp_h vss 40f $ 200 um, 2 pins
cw_clamp_hb clamp_hb vss 40f $ 200 um, 2 pins

.ends camdcc
