==========
Comparator
==========

1 Design
========

The comparator is an auto-zeroed two-stage preamplifier followed by a clocked
latch and a set-reset output latch. Both preamplifier stages are
nfet_01v8_lvt pairs with tails mirrored from VBN and pfet_01v8_lvt loads.
Each load is a diode with a cross-coupled device of 0.6 of its width beside
it, which lowers the differential load conductance to 0.6 of the diode's
and so raises each stage's gain by 1 / 0.6. The ratio stays well below 1
at every corner, so neither stage latches, and a stage that saturates
recovers within a period (failure 10).

The first stage compares INP (VOUT) with INN (VCM). Its outputs DN and DP
drive the second-stage gates GN and GP through two 32 fF MIM capacitors
(C1), and the second-stage outputs EN and EP drive the latch inputs LN and
LP through two more (C2). The bottom plate of each capacitor is on the
driven side. While AZ is high, GN, GP, LN and LP are held at VAZ by nfet
switches. C1 then stores the first-stage output at the reset level of
VOUT, and C2 stores the second-stage offset. AZ is RST_INT, so during RESET,
DONE and idle the integrator holds VOUT at VCM plus the OTA offset, and the
stored state cancels the OTA offset as well as both preamplifier offsets.
The comparator trips when VOUT returns to its own reset level, which is
charge balance. What remains is the latch offset divided by the
preamplifier gain (about 16 to 22 at the latch input) and the mismatch of
the switch charge injection.

VAZ is 0.8 of INN, taken from INN by a res_high_po divider of 400 kOhm.
While the integrator runs, the first stage saturates and the held nodes
move by up to 0.45 V, to within 0.1 V of VDDA on the side that rises. An
open pfet switch would then conduct, so only nfet switches are used. With
their gates at VSS they stay off for any held node above 0.3 V, and at
0.8 V they still conduct at slow_cold, where an nfet passing 1.0 V does
not. The held nodes then keep their charge through a 1024-period hold at
every corner (comparator_hold).

The latch is a StrongARM stage clocked by the NOR of CLK and HOLD, where
HOLD is high while AZ is high or DEN is low. It resets while CLK or HOLD is
high and regenerates from the falling CLK edge, so the decision is taken at
that edge. It is held in reset through the auto-zero, so that no decision
kicks LN or LP while the switches open. DEN is REF_EN. The sequencer reads
CMP only in DEINT, so outside it the latch stays in reset and does not
kick the held nodes, VOUT or VCM while the integrator runs. This also
removes most of the integration error that the simulator leaves on the
floating held nodes (section 4). Its outputs
drive two inverters, and these set a NOR latch. Both inverter outputs are
low while the latch resets, so CMP holds the last decision across the rising
edge at which the sequencer registers it, and through the auto-zero. CMP is
high when INP is above its level at the end of AZ. Sizes come from
design/size_comparator.py.

The ports are listed below.

=====  =========  ========================================================
Port   Direction  Function
=====  =========  ========================================================
INP    in         integrator output VOUT
INN    in         VCM, and through VAZ the level of the held nodes
CLK    in         40 MHz clock at VDDD levels, decides on the fall
AZ     in         auto-zero while high, RST_INT
DEN    in         decisions enabled while high, REF_EN
CMP    out        1 when INP is above its level at the end of AZ
VBN    in         bias from the bias cell, 1.67 uA per um at L = 2
VDDA   supply
VSS    ground
=====  =========  ========================================================

The devices that set the performance are listed below. The logic (clock
gate, auto-zero drivers, reset devices, output latch and buffer) is at
minimum length with the pfet twice the nfet.

==========  ==============  ======  ======  =======  ==========================================
Device      Model           W (um)  L (um)  Current  Reason
==========  ==============  ======  ======  =======  ==========================================
XPT         nfet_01v8       8       2       13.3 uA  mirror of VBN
XP1, XP2    nfet_01v8_lvt   8       0.5     6.7 uA   gm/ID 17 to 24, tail 0.4 V at slow_cold
XPD1, XPD2  pfet_01v8_lvt   3       0.5     4.2 uA   diode loads, output 0.86 V at slow_cold
XPX1, XPX2  pfet_01v8_lvt   1.2     0.5     --       cross-coupled, 0.4 of the diode
XC1N, XC1P  cap_mim_m3_1    4       4       --       32 fF, four times the second-stage gate
XQT         nfet_01v8       4       2       6.7 uA   mirror of VBN
XQ1, XQ2    nfet_01v8_lvt   2       0.5     3.3 uA   small, to load C1 lightly
XQD1, XQD2  pfet_01v8_lvt   1.5     0.5     2.1 uA   diode loads
XQX1, XQX2  pfet_01v8_lvt   0.6     0.5     --       cross-coupled, 0.4 of the diode
XC2N, XC2P  cap_mim_m3_1    4       4       --       32 fF
XGN..XLP    nfet_01v8_lvt   0.5     0.35    --       switches to VAZ
XRAZT       res_high_po     0.35    87      2.5 uA   VAZ divider, 80 kOhm from INN
XRAZB       res_high_po     0.35    350     2.5 uA   VAZ divider, 320 kOhm to VSS
XL1, XL2    nfet_01v8_lvt   1       0.35    --       latch input, small for low kickback
XLT         nfet_01v8       2       0.15    --       latch tail on the gated clock
==========  ==============  ======  ======  =======  ==========================================

The input capacitance on INP is that of XP1, about 30 fF, as before the
auto-zero was added. The switches and capacitors hang on internal nodes and
on INN, so the load that ota_ac assumes on VOUT is unchanged.

2 Testbenches
=============

2.1 comparator_tran
-------------------

The comparator_tran testbench drives CLK from a 40 MHz bench source with
0.5 ns edges through 100 Ohm, INN from 1.0 V through 1 kOhm, and INP from a
stepped source through 1 kOhm. AZ comes from a 2 kOhm source. VBN comes from
the bias cell fed 10 uA, and CMP is loaded by 10 fF. The comparator has its
own supply source so that idd_ua is its current alone. AZ is high for the
first 6 periods with INP at INN, and falls 0.3 ns after a rising CLK edge.
INP then changes 2 ns into each period, in the reset phase, and takes the
values below for the next 14 periods.

======  =====  =====  ====  ===  ===  ====  =====  =====  =====  =====  ====  =====  ===  =====
Period  0      1      2     3    4    5     6      7      8      9      10    11     12   13
======  =====  =====  ====  ===  ===  ====  =====  =====  =====  =====  ====  =====  ===  =====
INP     +0.2m  +0.2m  0.25  1.3  0.6  1.15  -0.2m  +0.2m  -0.2m  +0.2m  0.25  +0.2m  1.3  -0.2m
======  =====  =====  ====  ===  ===  ====  =====  =====  =====  =====  ====  =====  ===  =====

Values marked m are millivolts from INN, the others are volts. CMP is read
at 98 % of each period. Every small step is opposite to the decision before
it, so CMP must change at each of those falling edges, and the delay is read
there. Periods 6, 11 and 13 follow a large input of the other sign, so they
also check that the preamplifier recovers from saturation within one
period. INP then ramps from -1 mV to +1 mV and back over 40 periods each
way, and the trip points of the two ramps give the offset left after the
auto-zero and the hysteresis, to within the 50 uV step of one period.

The figures are listed below.

=============  ===================================================================
Figure         Meaning
=============  ===================================================================
delay_ns       falling CLK to CMP at half supply, worst of the six 0.2 mV decisions
resolves       1 when all six 0.2 mV decisions are correct
sign_ok        1 when all six large inputs (0.25 to 1.3 V) give the right sign
offset_mv      mean of the two ramp trip points, after the auto-zero
hysteresis_mv  rising trip point less the falling one
kick_mv        largest glitch on INN behind its 1 kOhm, periods 6 to 9
idd_ua         mean comparator supply current, periods 6 to 9
=============  ===================================================================

The time step is limited to 50 ps. A 0.2 ns limit let the latch regenerate
within one step, and decisions came out on either side.

2.2 offset_mc
-------------

The offset_mc testbench measures the error that the converter sees at charge
balance, with mismatch (`mc_mm_switch` = 1, one fixed seed a sample). It
holds the bias cell, the switches block, the integrator and the comparator,
with INP on VOUT, INN on VCM (1.0 V through 100 Ohm) and AZ on RST_INT. All
three currents are dumped, and a bench current source of 1 GOhm on SUM
supplies the charge. RST_INT is high at the operating point and opens for 10
periods, in which ISUM leaves VOUT 2 LSB above balance as at the end of
DEINT. It then closes for the 6 periods of DONE and RESET, and opens on a
rising CLK edge. The reset level is the mean VOUT over the last two periods
of the reset.

ISUM then takes VOUT down and ramps it back up. A coarse pass ramps at the
DEINT slope (1 LSB a period) from 24 LSB below. A second pass from its own
operating point starts 2 LSB below the coarse trip and ramps at 0.05 LSB a
period. The decision edge is the last falling CLK edge before CMP rises, and
the trip level is the mean VOUT over the period before it, good to
0.025 LSB. The LSB is taken from the coarse ramp slope, so it follows
C_INT at each corner.

The figures are listed below.

==========  ===============================================================
Figure      Meaning
==========  ===============================================================
offset_lsb  trip level less reset level, in LSB (99 if no trip was found)
inject_lsb  VOUT step when RST_INT opens, in LSB
lsb_mv      LSB at VOUT, 2 uA over one period on the measured C_INT
==========  ===============================================================

3 Results
=========

The results below are from the schematic, comparator_tran and
comparator_hold, in the sign-off run named in the README (``signoff run
signoff/dualslope.toml``). The offset is the nominal residue after the
auto-zero, without mismatch.

=================  ========  =========  ========  =============  ============
Figure             tt        slow_cold  fast_hot  fast_hot_1v62  Target
=================  ========  =========  ========  =============  ============
delay_ns           1.27      2.26       1.09      1.03           10 or less
resolves           1         1          1         1              1
sign_ok            1         1          1         1              1
offset_mv          -0.0002   -0.0003    -0.025    -0.0004        under 0.54
hysteresis_mv      0.048     0.054      0.097     0.047          one ramp step
kick_mv            5.38      5.36       5.38      5.40           --
idd_ua             23.1      21.9       28.1      24.8           30
hold_drift_lsb     -0.045    -0.058     -0.051    -0.051         within 0.1
preamp_gain        13.4      11.7       10.4      10.4           --
=================  ========  =========  ========  =============  ============

kick_mv is the largest excursion of INN behind its 1 kOhm source, and
holds the 2.5 mV DC drop of the VAZ divider's current across that
resistor. preamp_gain is the gain from INP to the latch inputs, read by
comparator_hold, with its sign. The cross-coupling of 0.4 (failure 10)
leaves 10 to 13 where the first auto-zeroed design had about 34, so the
latch offset refers to a larger input offset than before (offset_mc
below). One corner of comparator_tran takes about 25 s of CPU, one of
comparator_hold a few minutes (Bench CPU Times).

The results below are from the schematic, offset_mc, at tt over 30 seeds.
"Before" is the comparator without auto-zero, "first" the first
auto-zeroed design (both from earlier runs of make offset-mc), and
"present" this design (make offset-mc at commit f16016f, 65 CPU-minutes).

==========================  ===============  ===============  ===============  =============
Figure                      Before           First            Present          Target
==========================  ===============  ===============  ===============  =============
offset_lsb, sigma           4.26             0.28             0.57             under 0.15
offset_lsb, mean            -0.08            -0.02            -0.03            --
offset_lsb, range           -8.83 to 5.81    -0.50 to 0.51    -0.99 to 1.33    well under 1
reset level, sigma (mV)     2.40             2.40             3.62             --
==========================  ===============  ===============  ===============  =============

Before the auto-zero the OTA offset alone (the spread of the reset level) is
1.3 LSB sigma, and the preamplifier and latch add about 4 LSB. The present
sigma is twice the first design's. The preamplifier's gain is now 10 to 13
(comparator_hold) against about 34 then, since the cross-coupling of 0.4,
so the latch offset refers to an input about three times larger; no run
has yet split the sigma into its terms. The folded-cascode OTA spreads the
reset level by 3.62 mV, which the auto-zero stores. The sigma after the auto-zero
misses its 0.15 LSB target, which is the project's own budget (design
review, C2), not a locked limit. In a comparator-only run
on one seed of the first design, the latch tripped with 24.5 mV between LP
and LN, which that design's preamplifier gain of about 34 referred to
0.73 mV at the input. The latch offset, which the auto-zero cannot reach,
is therefore the dominant term. A higher second-stage gain or a larger
latch pair lost the 0.2 mV decisions after large inputs, so a further
gain stage with its own storage, or a trim of the latch, is needed to meet
the target.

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
4. Without auto-zero, offset_mc gave 4.3 LSB sigma over 30 seeds, and one
   seed tripped 8.8 LSB below the reset level. The preamplifier and latch
   offsets, and not the OTA, dominated. The auto-zero of section 1 was added.
5. A first auto-zero stored both stages on 100 fF capacitors, with a
   second stage cross-coupled at 0.73 and a latch pair of W = 2 um. The
   second stage took more than 10 ns to leave saturation, and the 0.2 mV
   decisions after the 1.15 V and 0.25 V inputs were wrong at tt.
6. The second stage was then auto-zeroed by shorting its gates to its
   drains, with 100 fF on C1 and a pair of W = 4 um. The first stage was
   still 1.4 mV from its final output 10 ns after a 1.15 V input, so period
   6 failed. C1 was cut to 32 fF and the pair to W = 2 um, which passed
   at tt.
7. In that version the held gates sat at the second-stage output, VDDA less
   0.3 V at fast_hot, and rose toward VDDA whenever the first stage
   saturated. An lvt pfet switch leaked the stored charge at 125 C, which
   gave 1.5 mV of negative hysteresis and wrong decisions. A pfet_01v8
   switch left 0.32 mV of offset after the large inputs. The gate-to-drain
   auto-zero also left the second-stage offset divided by only 5, and single
   seeds reached 1.1 mV. Both stages now store on 32 fF with every held node
   at INN, which passes at every corner with no residue at fast_hot.
8. A second stage cross-coupled at 0.73 for more gain, or a latch pair of
   W = 2 um behind 100 fF on C2, lost the 0.2 mV decisions after large inputs
   at tt. Latch cross-coupled pairs at L = 0.5 um did not reduce the spread.
9. At ff, 1.62 V, 125 C the pfet_01v8_lvt halves of the auto-zero
   transmission gates (W = 0.5, L = 0.35, gates at VDDA when open)
   conducted while the saturated preamplifier pulled the held nodes to
   within 0.12 to 0.37 V of VDDA. After a full-scale conversion the trip
   point had moved by -4.1 LSB there and by -1.4 LSB at ss, 1.62 V, 125 C.
   comparator_tran holds each large input for one period only and could
   not show it; comparator_hold now holds full scale for 1024 periods (row
   f1_hold_drift). The held nodes are now auto-zeroed to VAZ = 0.8 INN
   through nfet switches alone, which stay off for any held node above
   0.3 V, with VAZ from a res_high_po divider.
10. At ss, 1.62 V, 125 C the second stage, cross-coupled at 0.6 of its
    diode, sat at the rail after the 1.15 V input until 4 ns before the
    decision edge, and three 0.2 mV decisions came out wrong. Both stages
    are now cross-coupled at 0.4, which recovers within the period at
    every corner and crossing, with the lower gain that section 3 gives.
11. The held nodes float for the whole conversion. While the latch
    regenerated in every period, its kicks and ngspice's default
    tolerances left a charge error on them that moved the trip point by a
    fraction of an LSB (conversion notes, 2.8). The latch is now held in
    reset while DEN (REF_EN) is low, so it decides only in DEINT, when the
    sequencer reads CMP.
12. The enable port was first named EN, the name of the second stage's
    output node inside the subcircuit, so the port and that node became
    one net and REF_EN drove the second stage's output. The port is DEN.
