* wake-up sequencer co-simulated in Icarus; pd falls at tpd, off the clock's grid
.param tpd=0.5337u

vclk clk_src 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
vrst rst_src 0 pwl(0 0 0.12u 0 0.122u {vddl})
vpd pd_src 0 pwl(0 {vddl} {tpd} {vddl} {tpd+2n} 0)
rclk clk_src clk 100
rrst rst_src rst_n 100
rpd pd_src pd 100

* one threshold at vddl/2: a band between two levels would pass X, which Verilog takes as a clock edge
aseq_in [clk rst_n pd] [d_clk d_rst_n d_pd] seq_in
.model seq_in adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p)
aseq [d_clk d_rst_n d_pd] [d_en d_clamp d_ready] seq
.model seq d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/camdcc_seq"])
aseq_out [d_en d_clamp d_ready] [en_drv clamp_drv ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=0.3n t_fall=0.3n)

* an unknown from the logic (before its reset reaches the outputs at time zero) drives low, the safe state
* output resistance of a 1.2 V cell
ren en_drv en 2k
rclamp clamp_drv clamp 2k
cready ready 0 5f
