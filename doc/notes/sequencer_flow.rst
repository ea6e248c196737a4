Sequencer Flow
==============

1 Design
--------

The sequencer (rtl/dualslope_seq.sv) is taken from RTL to a routed layout by
the stock OpenROAD-flow-scripts on the sky130hd platform, at 40 MHz. The
flow inputs are in flow/dualslope_seq/, and benches/seq_flow.py runs the
flow and times the result. Yosys reads the SystemVerilog through slang and
maps it at the typical Liberty. The floorplan is sized for 40 % core
utilisation and placed at a density of 0.6.

The flow repairs timing at both corners at once (CORNERS = slow fast) with
a margin of 0.1 ns for setup and hold. Repair after clock tree synthesis is
moved into a hook (SKIP_CTS_REPAIR_TIMING = 1, post_cts.tcl), because the
port budgets count from the mean clock arrival at the registers and exist
only once the tree is built. The hook marks the tree as built, reads the
constraints again under SEQ_SDC_FILE (the flow has unset SDC_FILE by then),
repairs timing and legalises the placement. Every legalisation keeps one
free site on each side of the tie cell (sky130_fd_sc_hd__conb_1), which can
otherwise break rule npc.2 in the GDS.

2 Corners
---------

The kit has no Liberty view at 1.62 V, 1.98 V or 125 C, so each corner
takes the view nearest to its end of the converter's range. The choice of
temperature was made by timing the synthesised netlist with each view. The
corners are listed below.

======  ==============================  ==========================================
Corner  Liberty                         Reason
======  ==============================  ==========================================
slow    sky130_fd_sc_hd__ss_n40C_1v60   1.60 V is the nearest supply below 1.62 V.
                                        At this supply -40 C is slower than 100 C,
                                        so the hot end is covered by the cold one.
fast    sky130_fd_sc_hd__ff_n40C_1v95   1.95 V is the highest supply in the kit,
                                        30 mV short of 1.98 V. -40 C gives less
                                        hold slack than 100 C.
======  ==============================  ==========================================

3 Constraints
-------------

CLK is a 25 ns clock on port clk, with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Cell and net delays are derated by 5 % (0.95 early, 1.05
late). Every port budget is set against the mean clock arrival at the
registers (at_mean_arrival from the sign-off's sdc.tcl), so a budget counts
from the clock edge as the registers see it.

The port budgets are listed below. The input drivers and output loads are
those of the constraint file.

===============================  =========  ======================  ======================
Port                             Direction  Budget (ns)             Drive or load
===============================  =========  ======================  ======================
CLK                              in         period 25               sky130_fd_sc_hd__buf_4
CMP                              in         12.5 min, 22.5 max      sky130_fd_sc_hd__buf_2
RST_N, START, TEST               in         5 max, no hold          sky130_fd_sc_hd__buf_2
INT_EN, TST_EN, REF_EN, RST_INT  out        20 max, 0 min           20 fF
WE_PRE                           out        5 max from RST_N, TEST  20 fF
DOUT, DONE, OVR                  out        12.5 max, 0 min         10 fF
===============================  =========  ======================  ======================

The comparator latches on the falling edge of CLK and decides within the
specification's comparator_delay of 10 ns, so CMP changes between 12.5 and
22.5 ns after the rising edge. The switch controls must settle within 5 ns
of the edge, a fifth of the period, which leaves the rest of each phase to
the steering. DOUT, DONE and OVR leave half a period to the chip logic that
registers them on the next edge.

RST_N, START and TEST are asynchronous and reach only the two-flop
synchronisers, RST_N also through their asynchronous resets. They are given
a zero input delay, a 5 ns maximum delay that ignores clock latency, and no
hold check. The same bound holds from RST_N and TEST to WE_PRE, which is a
gate of the two pins. The released reset from the second synchroniser flop
is timed by the normal recovery and removal checks.

4 Measurement
-------------

The bench runs the whole flow afresh, then opens the final routed design
(6_final.odb) in OpenROAD once for each corner with only that corner's
Liberty loaded. It reads the constraint file with the tree marked as built,
so that the port budgets count from the routed clock tree, reads the
flow's SPEF and propagates the clocks. The SPEF is extracted by OpenRCX
with the platform's rules, which give a single nominal RC corner, so both
corners use the same parasitics, not the maximum and minimum RC of the
sign-off timing. A run fails if a driver with loads has no parasitics, if
check_setup reports anything, or if a slack is missing or not a finite
number.

The figures printed are listed below.

==============  ==========================================================
Figure          Meaning
==============  ==========================================================
drc_violations  violations left by detailed routing, from the route report,
                which must agree with the route stage's metric
slack_slow_ns   worst of setup and hold slack at the slow corner, in ns
slack_fast_ns   worst of setup and hold slack at the fast corner, in ns
==============  ==========================================================

Setup and hold slack include the recovery and removal checks, the
maximum-delay bounds and the output budgets. Every output of the flow goes
under $SIGNOFF_DIR, or under build/flow when it is not set. The flow runs
on two cores.

5 Results
---------

The results below are from the routed layout with its OpenRCX extraction,
in the run ``make flow`` (``python3 benches/seq_flow.py``, run folder
build/flow) on the sequencer with its decision flop, the RTL of the
sign-off run named in the README.

=========================  ==========================================
Quantity                   Value
=========================  ==========================================
Standard cells             339 (75 tap cells)
Cell area                  2952 um2, fill aside
Detailed-route violations  0
Run time                   88 s wall, 113 s CPU
=========================  ==========================================

The slacks at each corner are listed below.

======  ==========  ==========  =============================================
Corner  Setup (ns)  Hold (ns)   Worst path
======  ==========  ==========  =============================================
slow    1.471       0.274       CMP to the decision flop (setup); released
                                reset to count (removal)
fast    2.068       0.102       the same two paths
======  ==========  ==========  =============================================

CMP sets the setup slack at both corners. It arrives 22.5 ns after the
rising edge at worst and now reaches only the decision flop. Before that
flop was added, CMP passed an input buffer, a NAND gate, a buffer and the
multiplexer in front of each of the ten code flops, and left 0.215 ns at
the slow corner (design review, F18). The hold figure is the removal check
of the released reset at the count flops, which depends on the hold
buffers that the flow inserts.
