Conversion Bench and Sequencer
==============================

1 Design
--------

The conv bench runs three complete converters side by side in one transient,
at 0.25, 1 and 1.75 uA. Each starts from its own operating point at a
constant cell current, with C_CELL = 100 nF, and is driven by its own
instance of the sequencer. The three sequencers sit in one Verilog top
(benches/seq_x3.sv) because ngspice loads a single Icarus simulation per
process. The codes are read from DOUT after DONE, and the fractional counts
from the time at which VOUT returns to its level at the end of reset,
counted from the clock edge that starts DEINT.

1.1 Logic Interface
~~~~~~~~~~~~~~~~~~~

The sequencer's outputs reach the macro through the kit's own standard
cells at transistor level (benches/logic_interface.inc), so that the
corner's models set clock-to-output delay, edges and drive. Each enable
that changes during a bench is registered by a sky130_fd_sc_hd__dfxtp_1 on
CLK, powered from VDDD at the corner's vddd, whose Q drives the macro's pin
directly. WE_PRE, a gate of RST_N and TEST in the sequencer, is
driven by a sky130_fd_sc_hd__buf_1, and so is every enable that stays at
one level through a bench (TST_EN in conv, INT_EN in testmode). CMP is
loaded by the D pin of a dfxtp_1 on CLK, the sequencer's first CMP flop,
besides the macro's wire estimate. The comparator_tran and offset_mc
benches drive AZ and RST_INT from the same flop and load CMP the same way.

The Verilog sequencer runs on a copy of CLK that is clk_advance = 1 ns
ahead of it. Its outputs pass through ideal bridges with 0.1 ns edges and a 50 ps
co-simulation delay to the flops' D pins, which they reach 0.9 ns before the
CLK edge that registers them. The setup time of dfxtp_1 is 0.12 to 0.35 ns
at ss, -40 C, 1.60 V for fast edges (the kit's Liberty), and a
characterisation run at slow_cold with D arriving 0.9 ns early gave the
same clock-to-output as with D 15 ns early. The advance makes the sequencer
sample CMP 1 ns before CLK rises, so the comparator has 11.25 ns instead of
12.25 ns from its deciding edge, which is the conservative side. The
sequencer's clock has its first edge at time 0 and CLK its first at 1 ns,
so the reset values reach the flops before they first register.

The table below gives the kit cells' figures at each corner, from a
characterisation run of the schematic cell netlists (signoff sim of a
scratch deck, each output loaded by 20 fF and a switch driver's inverter
input, CLK with 0.5 ns edges through 50 Ohm). Edges are 20 to 80 %.

=============  ===========  ===========  =========  =========  ==========  ==========
Corner         dfxtp_1      dfxtp_1      Q rise     Q fall     buf_1       buf_1 rise
               CLK to Q     CLK to Q     (ns)       (ns)       delay (ns)  (ns)
               rise (ns)    fall (ns)
=============  ===========  ===========  =========  =========  ==========  ==========
tt             0.40         0.29         0.24       0.10       0.25        0.30
slow_cold      0.70         0.47         0.41       0.12       0.45        0.53
fast_hot       0.30         0.22         0.21       0.09       0.20        0.24
fast_hot_1v62  0.40         0.29         0.25       0.11       0.25        0.29
=============  ===========  ===========  =========  =========  ==========  ==========

Before this interface every corner saw the same 0.3 ns co-simulation
delay, 0.5 ns bridge edges and 2 kOhm drivers, and CMP drove an ideal
bridge.

The kit cells add 104 transistors a converter, about a third of its
devices, and each is evaluated at every time step. The table below gives
the user CPU time at tt of the deck before and after the change, each pair
run side by side with ``signoff sim`` at tt on the same schematic netlists
and machine load (the earlier deck in a scratch copy). Both decks with the
kit cells select KLU, which was 15 % faster than the default solver on
them, and conv bounds its step at 1 ns instead of the 0.5 ns of the earlier
deck ("before" keeps 0.5 ns in every row). At 0.5 ns and at 1 ns conv read
the same codes, and fractional counts within 0.003 count.

=========  ==================  =========  =========  ========
Bench      Deck after          Before     After      Change
=========  ==================  =========  =========  ========
conv       0.5 ns step bound   775 s      1523 s     +97 %
conv       1 ns step bound     802 s      1254 s     +56 %
testmode   0.5 ns step bound   310 s      568 s      +83 %
=========  ==================  =========  =========  ========

1.2 Fractional Count
~~~~~~~~~~~~~~~~~~~~

The fractional count runs from the CLK edge that starts DEINT to VOUT's
return to its level 2 ns before RST_INT opens. That edge is found on CLK
itself, as the first rising crossing of half supply less than a period
before REF_EN rises, so REF_EN's own delay behind it (the flop's
clock-to-output) counts as part of the integrator's delay, as it does in
the converter. The crossing is the last rising one before the CLK edge
that drops REF_EN, because REF_EN's rise lifts VOUT by about 5 mV for a
nanosecond, which makes a crossing of its own below a few counts. If VOUT
is still below its level there, the comparator stopped DEINT early and
REF_EN's switch charge would pass for the crossing, so the crossing is
extrapolated from VOUT's slope over the last four periods of
DEINT, both ends read 2 ns before a rising edge so that the comparator's
kickback cancels. Both benches print extrapolated_counts, the number of
counts found that way, which is 0 in a normal run.

Against the earlier fixed interface, the kit flops move the fractional
counts at tt by +0.02 to +0.04 count and the gain error by under
0.002 % FS (conv at tt, schematic, both decks on the same netlists).

1.3 Further Conversion Decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks below share the conv bench's netlist (benches/conv_x3.inc for
three converters, benches/channel.inc for one converter with its cell and
bench sources) and its measurement of codes and fractional counts.

=========== ==================================================================
Deck        What it runs
=========== ==================================================================
zero        one conversion at 0 uA; code and OVR (rows f5_zero_code and
            f5_zero_overrange, every corner, in CI)
testmode_mm the testmode deck with the kit's mismatch switch on: the ratio
            read in test mode against the DC ratio of the same sample
            (row testmode_ratio_mismatch, 4 fixed seeds at tt, in CI)
range       conversions at the centres of codes 1 and 255 (7.8125 nA and
            1.99219 uA) and at 2.05 uA, above full scale (make range)
orders      two conversions in a row at 0.25, 1 and 1.95 uA, each second
            conversion after the first one's residue (make orders)
overrange   a test-mode conversion with 8 uA on ITEST, which never trips,
            then a normal one at 1 uA through the long reset (make
            overrange)
=========== ==================================================================

No deck steps the cell current inside a run (design review, R5). The
overrange deck therefore puts its 8 uA on ITEST, from a source like
IREF's, and leaves the cell at a constant 1 uA. The 8 uA conversion leaves
the integrator at its rail as an 8 uA cell current would.

make transfer runs conv at four sets of three currents, twelve in all from
0 to 1.995 uA, at each locked corner, and benches/transfer.py writes the
table of codes and fractional counts against the ideal 128 counts a uA
from the runs' spec/values.csv. benches/runs.toml adds the stretch rows
on conv's first and third fractional counts that the table reads.

2 Failures Met
--------------

2.1 One Icarus simulation per process
   A second d_cosim instance, or a ``reset`` followed by another ``tran``,
   reports that the VVP simulation has already run and leaves the outputs
   unconnected. The three conversions therefore run in parallel under one
   Verilog top instead of in sequence.

2.2 Output redirect in the control block
   A ``>`` inside a ``let`` line of a ``.control`` block is taken as an
   output redirect and voids the run. The comparison uses ``gt``.

2.3 A logic reset pulse moved the cell
   The first sequencer closed the precharge switch for as long as RST_N was
   low, so the 50 ns reset that starts each conversion bench connected a
   charged cell to VWE. The cell and the VWE pin exchanged charge, SENSE in
   the input moved by 10 to 40 uV, and because the input hands charge back
   through 5 kOhm x C_CELL (0.5 ms at 100 nF), ICELL stayed 0.3 to 2 % low
   for the whole conversion. Codes read 127 and 222 or 223 instead of 128
   and 224 at tt. A decoupling capacitor on VWE only moved the error, since
   the two capacitances then share the charge. The precharge switch then
   closed only after RST_N had been low for 32 clock periods, but that
   chain of flops holds no known state at power-up (design review, F17).
   It now closes only while RST_N is low with TEST high, so a logic reset
   leaves the cell alone, and a deliberate precharge holds RST_N low with
   TEST high for the time given in the rgc notes.

2.4 The fractional count read the OTA's offset
   The fractional count first ran to VOUT crossing VCM. Once the comparator
   auto-zeroes on VOUT during reset, it decides when VOUT returns to its
   reset level, which sits one OTA offset above VCM. At fast_hot that offset
   is +0.77 to +0.92 mV with nominal devices, 0.45 period of the 1.79 mV
   that VOUT moves in a period, so the count at 1 uA read 127.60 against
   127.88 at the true balance point, and 0.25 uA read 31.80 with a code of
   33 (a diagnostic copy of conv at fast_hot). The count now runs to VOUT's
   level 2 ns before RST_INT opens, the level that the comparator stores;
   the gain error, a difference of two counts, is the same either way.

2.5 Sequencer outputs unknown before its first edge
   With the sequencer's clock a period less 1 ns ahead of CLK, its first
   edge came 24 ns into the run, and until then its outputs were unknown
   and reached the bridges as 0. The RST_INT flop registered that 0 on the
   first CLK edge, so RST_INT opened for one period at 0.6 ns and the
   measurement took that edge for the start of integration. The sequencer's
   clock now has its first edge at time 0, and CLK follows 1 ns later.

2.6 The test-mode ratio read the auto-zero divider
   The DC ratio was taken as ITEST less the VCM pin current, over IREF. Once
   the comparator's auto-zero level came from a 2.5 uA divider on INN, the
   VCM pin carried that current too, and the ratio read 4.29 at tt. IREF2 is
   now the sum of the drain currents of its two steering switches, the only
   DC paths from the node, and IREF and ITEST come from 0 V ammeters. At
   tt the ratio reads 2.00136, and a scratch copy with ITEST 1 % high moved
   itest_iref_pct from -0.028 to 0.971 % with the ratio unchanged (testmode
   at tt, schematic, stopped at 0.2 us). A device's own current meets
   Kirchhoff's law only to the simulator's current tolerance.

2.7 Six digits in substituted numbers
   ``$&name`` prints six significant digits, 100 ps on a time near 10 us,
   which moved a slope read at two such times by 3.6 uV. The measures of
   the conversion benches now take vector names for their times and levels.

2.8 The simulator lost charge on the held nodes
   The comparator's held nodes float for hundreds of periods while the
   latch kicked them in every period. At ngspice's default tolerances their
   charge was not conserved, and conv at fast_hot read codes 33, 130 and
   226 from fractional counts of 31.9, 127.7 and 223.5. The same deck at
   reltol 1e-4 read 32, 128 and 224, and the stored level of a comparator
   alone moved with the time step, so the error was the integration's and
   not the circuit's. The latch now regenerates only while DEN (REF_EN) is
   high, so it does not kick the held nodes outside DEINT. At the default
   tolerances conv then read 32, 128 and 225 at fast_hot and 32, 128 and
   224 at slow_cold, in 10.7 CPU-minutes a corner against 19 before; at
   reltol 1e-4 it read 32, 128 and 224 at fast_hot and tt, in 26.6
   CPU-minutes. conv stays at the default tolerances, within the CI time,
   and the code at 1.75 uA may read one high at fast_hot from this residue
   (the limit there is 221 to 227). comparator_hold, which measures the
   drift alone, runs at gear, reltol 1e-5 and chgtol 1e-17, where its
   figure has converged to 0.01 LSB.

2.9 The transfer table took currents as plain numbers
   make transfer passes its currents to signoff sim as written, 0.7u and
   the like, and the run's spec/values.csv names each run by them. The
   first table script read them with float(), and the transfer run at
   commit f16016f ended with an error after its last set. The script now
   reads SPICE suffixes, and a test gives it 0.7u and 1500n, and an
   unknown suffix that must fail.
