* enable held high and clamp low for operating-point and small-signal runs, from 1.2 V cells
ven en_src 0 {vddl}
vclamp clamp_src 0 0
ren en_src en 2k
rclamp clamp_src clamp 2k

* the level shifters latch: start the operating point enabled and unclamped
.nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.clamp_h)=0 v(xdut.clamp_hb)={vdd}

* The direct Newton iteration fails on the whole macro, and at ss_cold it spends over a minute before gmin
* stepping finds the point, so it is skipped.
.option noopiter

* 1 TOhm from every node to ground. Without it the operating point of one offset sample (ff_hot, seed 20)
* failed every stepping method; with it that sample solves by gmin stepping in 13 s, and a sample that
* solved before moves by under 2 uV at the output.
.option rshunt=1e12
