==========
Comparator
==========

1 Design
========

The comparator is a continuous preamplifier followed by a clocked latch and a
set-reset output latch. The preamplifier is an nfet_01v8_lvt pair with its tail
mirrored from VBN and pfet_01v8_lvt loads. Each load is a diode with a
cross-coupled device of 0.6 of its width beside it, which cuts the
differential load conductance to a quarter and gives a gain near 6 to 8. The
ratio stays below 1 at every corner, so the stage itself never latches. With
INP anywhere from 0.25 to 1.3 V one side of the pair is simply cut off, so
the sign holds over the whole range of VOUT.

The latch is a StrongARM stage clocked by an inverted copy of CLK. It resets
while CLK is high and regenerates from the falling edge, so the decision is
taken at that edge. Its outputs drive two inverters, and these set a NOR latch.
Both inverter outputs are low through CLK high, so CMP holds the last decision
across the rising edge at which the sequencer registers it. CMP is high when
INP is above INN. Sizes come from design/size_comparator.py.

The ports are listed below.

=====  =========  ===============================================
Port   Direction  Function
=====  =========  ===============================================
INP    in         integrator output VOUT
INN    in         threshold, VCM
CLK    in         40 MHz clock at VDDD levels, decides on the fall
CMP    out        1 when INP is above INN, held through CLK high
VBN    in         bias from the bias cell, 1.67 uA per um at L = 2
VDDA   supply
VSS    ground
=====  =========  ===============================================

The devices that set the performance are listed below. The logic (clock
inverter, reset devices, output latch and buffer) is at minimum length with
the pfet twice the nfet.

==========  ==============  ======  =====  =======  ======================================
Device      Model           W (um)  L (um)  Current  Reason
==========  ==============  ======  =====  =======  ======================================
XPT         nfet_01v8       8       2      13.3 uA  mirror of VBN
XP1, XP2    nfet_01v8_lvt   8       0.5    6.7 uA   gm/ID 17 to 24, tail 0.4 V at slow_cold
XPD1, XPD2  pfet_01v8_lvt   3       0.5    4.2 uA   diode loads, output 0.86 V at slow_cold
XPX1, XPX2  pfet_01v8_lvt   1.8     0.5    2.5 uA   cross-coupled, 0.6 of the diode
XL1, XL2    nfet_01v8_lvt   1       0.35   --       latch input, small for low kickback
XLT         nfet_01v8       2       0.15   --       latch tail on the inverted clock
==========  ==============  ======  =====  =======  ======================================

The input capacitance on INP is that of XP1, about 30 fF.

2 Testbench
===========

The comparator_tran testbench drives CLK from a 40 MHz bench source with
0.5 ns edges through 100 Ohm, INN from 1.0 V through 1 kOhm, and INP from a
stepped source through 1 kOhm. VBN comes from the bias cell fed 10 uA, and
CMP is loaded by 10 fF. The comparator has its own supply source so that
idd_ua is its current alone. INP changes 2 ns into each period, in the reset
phase, and takes the values below for the first 14 periods.

======  =====  =====  ====  ===  ===  ====  =====  =====  =====  =====  ====  =====  ===  =====
Period  0      1      2     3    4    5     6      7      8      9      10    11     12   13
======  =====  =====  ====  ===  ===  ====  =====  =====  =====  =====  ====  =====  ===  =====
INP     +0.2m  +0.2m  0.25  1.3  0.6  1.15  -0.2m  +0.2m  -0.2m  +0.2m  0.25  +0.2m  1.3  -0.2m
======  =====  =====  ====  ===  ===  ====  =====  =====  =====  =====  ====  =====  ===  =====

Values marked m are millivolts from INN, the others are volts. CMP is read
at 98 % of each period. Every small step is opposite to the decision before
it, so CMP must change at each of those falling edges, and the delay is read
there. Periods 6, 11 and 13 follow a large input of the other sign. INP then
ramps from -1 mV to +1 mV and back over 40 periods each way, and the trip
points of the two ramps give the offset and the hysteresis to within the
50 uV step of one period.

The figures are listed below.

=============  ===================================================================
Figure         Meaning
=============  ===================================================================
delay_ns       falling CLK to CMP at half supply, worst of the six 0.2 mV decisions
resolves       1 when all six 0.2 mV decisions are correct
sign_ok        1 when all six large inputs (0.25 to 1.3 V) give the right sign
offset_mv      mean of the two ramp trip points
hysteresis_mv  rising trip point less the falling one
kick_mv        largest glitch on INN behind its 1 kOhm, periods 6 to 9
idd_ua         mean comparator supply current, periods 6 to 9
=============  ===================================================================

The time step is limited to 50 ps. A 0.2 ns limit let the latch regenerate
within one step, and decisions came out on either side.

3 Results
=========

The results below are from the schematic, comparator_tran, at each corner.
The offset is nominal, without mismatch.

=============  ========  =========  ========  ============
Figure         tt        slow_cold  fast_hot  Target
=============  ========  =========  ========  ============
delay_ns       0.58      1.37       0.39      10 or less
resolves       1         1          1         1
sign_ok        1         1          1         1
offset_mv      -0.0003   -0.0003    -0.0003   under 0.5
hysteresis_mv  0.045     0.050      0.044     one ramp step
kick_mv        3.3       1.8        6.1       --
idd_ua         16.9      16.0       19.7      30
=============  ========  =========  ========  ============

Two further runs at fast_hot passed. With the supply at 1.62 V the delay was
0.56 ns, and with a 0.05 mV overdrive it was 0.40 ns. One corner takes about
15 s of CPU.

4 Failures met
==============

Each failure seen during design is listed below with its cause and fix.

1. With a 0.2 ns time step the StrongARM resolved inside one step and
   decisions were wrong even for a 0.75 V input. The step was limited to
   50 ps, and 25 ps and 10 ps gave the same figures.
2. The NAND output latch first hung directly on the StrongARM outputs. A NAND
   input loads its node by an amount that depends on the stored state, so
   the latch favoured its last decision by more than 1 mV at the input, and
   CMP stayed high through the whole -1 mV ramp. An inverter now sits on
   each latch output. Both are in the same state when a decision starts, and
   they set a NOR latch.
3. With the latch input pair at W = 2 um every 0.2 mV decision was inverted
   at fast_hot while large inputs were right. As NA and NB fall, each input
   gate is pulled down through its own Cgd in step with its drain current,
   which works against the input. On the high-impedance preamplifier output
   this kick outgrew the 1.1 mV that reached the latch. The pair was cut to
   W = 1 um, which passes at every corner and at 0.05 mV.
