* enable and clamp as the sequencer gives them (enable at 0.1 us, clamp released at 1 us), from 1.2 V cells
ven en_src 0 pwl(0 0 0.1u 0 0.102u {vddl})
vclamp clamp_src 0 pwl(0 {vddl} 1u {vddl} 1.002u 0)
ren en_src en 2k
rclamp clamp_src clamp 2k
