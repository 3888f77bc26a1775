Wake-up sequencer
=================

camdcc_seq (``rtl/camdcc_seq.sv``) brings the macro out of power-down. When pd is released it
enables the bias, holds the output at mid-rail while the analog blocks start, releases the clamp,
and asserts ready once the output has settled. It runs from the 1.2 V logic supply on the 10 MHz
system clock and is built from sg13g2_stdcell cells.

Operation
---------

The outputs are registered and encode the state:

========= ==== ===== ===== ============================================================
state     en   clamp ready leaves
========= ==== ===== ===== ============================================================
OFF       0    1     0     for START when the synchronised pd is low
START     1    1     0     for SETTLE after 8 cycles (``N_START``)
SETTLE    1    0     0     for RUN after 6 cycles (``N_SETTLE``)
RUN       1    0     1     only through pd or reset
========= ==== ===== ===== ============================================================

pd and rst_n each pass two flip-flops. The pd synchroniser resets to power-down, and pd high
returns every state to OFF. Counted from the clock, en rises on the third rising edge after pd
falls, the clamp is released 0.8 us later and ready rises 0.6 us after that, so ready follows pd
by 1.6 to 1.7 us. pd high takes the outputs to OFF on the third edge after it rises. rst_n low
resets every register at once; after it rises the logic leaves reset on the second edge, so with
pd already low the macro is enabled on the fifth edge.

====== ====== =================================================================
port   dir    function
====== ====== =================================================================
clk    in     10 MHz system clock
rst_n  in     asynchronous reset, low active, released through two flops
pd     in     power-down, 1 = off; asynchronous to clk
en     out    to the macro's en pin: bias on
clamp  out    to the macro's clamp pin: output held at mid-rail
ready  out    to the system: the output is valid
====== ====== =================================================================

The sequencer's bench
---------------------

``benches/seq_bench.py`` (``make seq-bench``, or the bench ``seq_bench`` of
``signoff/camdcc.toml``) compiles the RTL with Icarus and runs it inside ngspice through d_cosim,
driving the Verilog-A model of the macro (``model/camdcc.va``, module camdcc_va, compiled by
OpenVAF into the run folder). The clock has 2 ns edges, every logic level is vddl, and the
model's inputs hold three channels at full weight with x = +0.5 V. The bench runs at the
supplies of the tt corner.

The stimulus is one 15.6 us transient. After a power-on reset and a reset pulse in OFF, pd is
released and the sequencer wakes. pd is then asserted in RUN, START and SETTLE in turn, and rst_n
in START, SETTLE and RUN. Every edge of pd and rst_n falls between clock edges, between 16 and 88 ns
after one. Python holds a cycle model of the sequence above, driven by the same stimulus, and the
bench judges every simulated point against it. Each check counts as one failure, and the bench
prints the checks that failed and ``failures = N``.

The sequence is judged in nine windows, each named after the event that starts it: power_on,
reset_in_off, wake, pd_in_run, pd_in_start, pd_in_settle, reset_in_start, reset_in_settle and
reset_in_run. In pd_in_start, for example, pd rises in START and the window runs through the
return to OFF and the next wake up to the next event.

=============== ==================================================================================
check           passes when
=============== ==================================================================================
each window     en, clamp and ready equal the reference at every point from 5 ns after each
                event to 1 ns before the next
levels          every output point lies within 10 % of 0 or vddl, except within 5 ns of an edge
mid_rail        out within 10 mV of vdd/2 from 0.4 us into START until the clamp is released
power_down      out below 50 mV from 0.3 us into OFF until en rises
ready_settled   at each rise of ready, out within 1 % of its step from its final value (the mean
                of the last 0.1 us of RUN)
=============== ==================================================================================

Note that d_cosim hands the RTL its inputs' levels at time zero without an edge, so a reset held
from time zero acts only at the first clock edge (51 ns). The bench does not judge the outputs
before that edge. Reset asserted later is judged from 5 ns after rst_n falls.

The reset test
--------------

``benches/seq_reset.sv`` (``make seq-reset``, bench ``seq_reset``) runs the RTL alone in Icarus.
clk, rst_n and pd start unknown. rst_n is asserted while the clock and pd are still unknown, and
from 1 ns later every output is sampled each 5 ns and at each change. The clock then starts, pd
becomes known, reset is released and the sequencer is run to RUN. The same is then repeated from
a running sequencer with every input made unknown again, this time with pd low at release. The
test prints ``unknowns = N``, the number of samples with an unknown output, and stops without a
figure if ready never rises or fewer than 800 samples were judged.

The flow
--------

``flow/seq_flow.py`` (``make seq-flow``, bench ``seq_flow``) runs the stock OpenROAD flow from
``$FLOW_HOME`` with ``flow/config.mk`` into ``build/flow`` (``WORK_HOME``, variant ``seq``), after
emptying that variant's folders. It fails if the flow writes anything under ``$FLOW_HOME``.

=========================== =====================================================================
setting                     value
=========================== =====================================================================
platform                    ihp-sg13g2, sg13g2_stdcell
corners                     ``CORNERS = slow fast``: 1.08 V, 125 C and 1.32 V, -40 C Liberty,
                            repaired and timed together
clock                       100 ns; uncertainty 0.5 ns for setup and 0.1 ns for hold
derate                      ``set_timing_derate -early 0.95`` and ``-late 1.05`` in the SDC
pd, rst_n                   false paths from the ports (each has its own synchroniser)
en, clamp, ready            20 ns output delay, 10 fF load
floorplan                   30 % utilisation, placement density 0.6
clock tree                  clusters of 8 sinks (the Liberty fanout limit), buffers every 100 um
tracks, routing             0.48 um by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
hold margin                 0.1 ns
fill                        sg13g2_fill_1 and sg13g2_fill_2, no decap cells
=========================== =====================================================================

A hook after the final report (``flow/slack.tcl``) writes the worst setup and hold slack of each
corner on the routed design with its extracted parasitics. The script reads that report, the
detailed router's DRC report and the antenna report after routing, and checks them against the
flow's own metrics (``6_report.json``, ``5_2_route.json``) and the derates in the final SDC. A
missing report, a line it does not understand or a disagreement stops it without figures. It
prints ``setup_slack_ns`` and ``hold_slack_ns``, the worst over both corners, and
``violations``, the detailed-route violations plus the nets with antenna violations.

Results
-------

Every figure below comes from ``signoff sim signoff/camdcc.toml BENCH --corner tt`` on the present
RTL and model. The bench figures are from the RTL co-simulated with the Verilog-A model, not with
the transistors, and the flow's from its routed and extracted layout.

================ ============================ ========= ============================================
row              figure                       limit     result
================ ============================ ========= ============================================
seq_bench        failures                     0         0 of 13 checks; out 0.90 mV from vdd/2 while
                                                        clamped, 8.0 mV in power-down, 0.000 % of
                                                        its step from final when ready rises
seq_reset        unknowns                     0         0 of 1378 samples
seq_setup        setup_slack_ns               >= 0      78.67 ns (slow); 79.16 ns at fast
seq_hold         hold_slack_ns                >= 0      0.10 ns (fast); 0.40 ns at slow
seq_route        violations                   0         0 (detailed route 0, antenna 0)
================ ============================ ========= ============================================

The setup slack is set by the 20 ns output delay. The routed block is 55 cells after synthesis
and 1259 um2 of cell area at 37 % utilisation after repair.

================ ================================================
bench            time on this machine
================ ================================================
seq_bench        1.6 s (ngspice 1.2 s)
seq_reset        0.8 s
seq_flow         63 s (the flow on two cores)
================ ================================================

The planted fault ``fault_logic`` (``tests/faults/settle_one_short.patch``) ends SETTLE on the
incremented count, so ready rises one cycle early. ``signoff run CONFIG --only faults``, on a copy
of ``signoff/camdcc.toml`` that leaves out the other planted fault, reported it caught by
``spec:seq_bench`` with 4 failed checks in 80 s: wake, reset_in_settle and reset_in_run, and
ready_settled, because ready was already high where the reference has it rise.
