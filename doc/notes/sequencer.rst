=========
Sequencer
=========

1 Design
========

The sequencer rtl/dualslope_seq.sv is a synthesisable state machine on CLK
at 40 MHz. It steers the macro's currents through INT_EN, TST_EN, REF_EN
and RST_INT, counts the de-integration periods up to the first comparator
decision, and presents that count on DOUT with a one-period DONE strobe.
Every enable is a flop of its own, so each switch driver sees one clean
edge per phase. RST_N is asserted asynchronously and released through two
flops. START and TEST each pass through a two-flop synchroniser that is
held in reset with the rest of the logic.

The pins are listed below.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
CLK      in         40 MHz clock, rising edge
RST_N    in         asynchronous reset, active low
START    in         converts while high, synchronised
TEST     in         test mode while high, synchronised
CMP      in         comparator decision, one flop on the rising edge
INT_EN   out        ICELL to SUM
TST_EN   out        ITEST to SUM
REF_EN   out        IREF2 to SUM
RST_INT  out        integrator reset and comparator auto-zero
WE_PRE   out        cell precharge switch
DOUT     out        code, 9 bits (0 to 255, test count 0 to 511)
DONE     out        one-period strobe as DOUT is updated
OVR      out        overrange of the last conversion
=======  =========  ==========================================================

1.1 States and Phase Lengths
----------------------------

The sequencer waits in IDLE with RST_INT closed until START is seen high.
A conversion then runs through RESET, INTEGRATE, DEINT and FINISH. The
mode (normal or test) and the length of RESET are fixed on the edge that
leaves IDLE or FINISH, from the synchronised TEST. With START held high
FINISH passes straight into the next RESET, and with START low it returns
to IDLE.

The phases are listed below in clock periods.

=========  ======  ======  ===============================================
Phase      Normal  Test    Outputs
=========  ======  ======  ===============================================
RESET      4       4       RST_INT high, 32 periods for a long reset
INTEGRATE  256     512     INT_EN (normal) or TST_EN (test) high
DEINT      258     512     REF_EN high until the edge that reads the decision
FINISH     2       2       RST_INT high, DONE high in the second period
=========  ======  ======  ===============================================

A normal conversion with START held takes 520 periods from one DONE to the
next, and a test conversion 1030. A long reset adds 28 periods. From IDLE,
RESET starts on the third rising edge after START is first sampled high.
After RST_N is released with START already high, RESET starts on the fifth
edge, because the reset release and START each take two.

1.2 Code and Zero Clamp
-----------------------

The comparator decides on the falling CLK edge, and one flop (the decision
flop) takes CMP on the next rising edge. Every other register reads that
flop, so a decision that the latch finishes late is seen by all of them on
the same edge, one period later. On the first edge of DEINT the flop still
holds a decision made before REF_EN acted, and it is ignored. On every
later edge the count of periods since DEINT began is compared, and the
first edge that sees the decision flop high stores that count less one as
the code and drops REF_EN. REF_EN is therefore high for exactly code + 2
periods. A stale or early decision can only give code 0, never a count
below zero, so a zero or slightly negative net input reads 0 and never
overrange (design review, R9).

The decision flop was added after the stock flow showed CMP driving the
enables of every code flop and REF_EN's directly, so that a late decision
could meet setup at some and miss it at others (design review, F18).

In normal mode a code of 256, or no decision within DEINT, gives
DOUT 255 with OVR high. An input of exactly 2 uA counts 256 and is
therefore overrange, and code 255 ends just below it, near 1.996 uA. In
test mode the count runs to 510, and only a missing decision gives DOUT
511 with OVR.

1.3 Long Reset
--------------

An overrange leaves VOUT far from its reset level (0.74 V after an 8 uA
conversion), which four periods of reset do not clear at slow_cold
(design review, R8). RESET is therefore 32 periods long after a conversion
with OVR, on every start from IDLE (so after RST_N too), and when the
mode changes.
RST_INT stays closed while the sequencer is idle.

1.4 Precharge Gate
------------------

WE_PRE is the AND of TEST and the inverted RST_N, with no flop in the path.
The precharge switch therefore closes only while RST_N is held low with
TEST high, and a logic reset with TEST low never moves a charged cell. Both
terms are pins, so WE_PRE is known from the first instant of a power-up
reset, with or without CLK. Note that a reset with TEST high also closes
the switch, since the gate cannot tell a deliberate precharge from it.

The values that every output takes while RST_N is low are listed below.

=======  ==============
Output   Reset value
=======  ==============
INT_EN   0
TST_EN   0
REF_EN   0
RST_INT  1
WE_PRE   TEST
DOUT     0
DONE     0
OVR      0
=======  ==============

2 Testbench
===========

benches/seq_tb.sv places the sequencer with the real-number model of the
macro (model/dualslope_model.sv) in Icarus, with a 40 MHz clock. The model's
parameters are a stimulus in this bench, not a measurement. They take the
converter's design values (C_INT 28 pF, OTA gain 10^4 and GBW 100 MHz,
mirror ratio 2, unity input gain without offset, switches on in 0.8 ns and
off in 0.4 ns, no reset charge or leakage, comparator overdrive 25 uV and
delay 1.3 ns). Seven channels, each a sequencer with its own model, run side
by side on the one clock, and only the mirror ratio or the comparator offset
(1 LSB = 1.79 mV at VOUT) differs between them.

The channels are listed below.

===========  ============  ===============  ===================================
Channel      Mirror ratio  Offset (LSB)     Run
===========  ============  ===============  ===================================
nominal      2             0                every check of the table below
ratio_1.9    1.9           0                two test conversions
ratio_2.1    2.1           0                two test conversions
offset_*     2             -3, -0.5, +0.5,  two conversions at 0 A
                           +3
===========  ============  ===============  ===================================

Outputs are sampled on the falling CLK edge, and the rising edge at which
each output changed is recorded. Every conversion is checked for its RESET,
INTEGRATE, DEINT and FINISH lengths against the table of section 1.1, for
the enable of its mode and not the other, for one DONE strobe of one period,
for REF_EN high exactly code + 2 periods, and, with START held, for the
periods from one DONE to the next. Through the whole run no two of INT_EN,
TST_EN, REF_EN and RST_INT may be high together, and WE_PRE must equal TEST
while RST_N is low and stay low otherwise.

The further checks are listed below.

==============  ===============================================================
Group           Check
==============  ===============================================================
Codes           17 currents from 0 to 1.99 uA (0.25, 1 and 1.75 uA among them,
                and four halfway between codes) read within one count of
                round(128 x I / 1 uA) with OVR low
Full scale      2, 2.003 and 3 uA read 255 with OVR high, the conversion after
                each has a 32-period reset, and 1 uA then reads right
Test mode       1 uA into ITEST and IREF reads within one count of 512 / ratio
                at ratios 2, 1.9 and 2.1, with OVR low
Zero clamp      0 A reads 0 at offsets of -3 and -0.5 LSB, at most 2 at
                +0.5 LSB and at most 4 at +3 LSB, always with OVR low
Mode changes    normal to test and back, a long reset at each change
START           START low after a conversion leaves RST_INT high for 1200
                periods with no DONE, and one START pulse gives one conversion
RST_N           RST_N falling within INTEGRATE (TEST low) and within a test
                DEINT (TEST high) sets every reset value of section 1.4 within
                1 ns, and the next conversion reads right after a long reset
==============  ===============================================================

Every channel also starts with the reset test. RST_N is low from time 0
with CLK running, START low and TEST at a known level. After two periods
every output bit is sampled, and each bit that is X or Z is counted. RST_N
is then released, and three periods later the count is repeated. The
outputs must also hold their reset values at both samples.

The command bench benches/seq_sim.py compiles the bench with
``iverilog -g2012`` in its run folder ($SIGNOFF_DIR, or build/seq_sim
without it), runs it with vvp, and prints the two figures below. A compile
error, a simulator error, a non-zero exit of vvp, or a figure that is
missing, garbled or printed twice ends the script with an error and no
figure.

The figures are listed below.

===============  ==============================================================
Figure           Meaning
===============  ==============================================================
failures         checks that missed, out of the checks printed by the bench
unknown_outputs  output bits that were X or Z in the reset test, all channels
===============  ==============================================================

The bench takes about 3 s. In the sign-off run named in the README
(``signoff run signoff/dualslope.toml`` at commit 7086cac) it gave
failures = 0 and unknown_outputs = 0 over 460 checks, from the RTL and the
model.

The planted fault tests/faults/seq_short_deint.patch types DEINT_NORMAL as
257. With it applied to a copy of the project, with the decision flop in
place, the bench gave failures = 74 and unknown_outputs = 0
(``python3 benches/seq_sim.py`` in that copy).
