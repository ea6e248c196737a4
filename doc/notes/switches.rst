========
Switches
========

1 Design
========

The switches block steers each current either to SUM or to the VCM dump,
resets the integrator, and holds its own gate drivers. ICELL and ITEST each
have a pair of pfet_01v8_lvt switches with their wells at VCM. Every
terminal of these devices sits near 1.0 V, so their junctions on SUM are at
zero bias and do not leak into it. IREF2 has a pair of nfet_01v8_lvt
switches. The waffle mirror sinks its 2 uA out of IREF2, so that node settles
below SUM at whatever voltage lets the closed nfet carry the current. At
slow_cold the nfet is saturated there and acts as a further cascode. The dump
device of each pair equals its SUM device, so the node voltage does not move
when the current is steered.

RST_INT closes a pfet_01v8_lvt switch of W = 30 um from SUM to VOUT, with its
well at VCM. A dummy of half its width with source and drain on SUM is driven
from the inverted gate. It closes one inverter delay after the main switch
opens and takes back the half of the channel charge that goes to SUM. The
dummy driver is half the main driver, so both gates see the same edges.

Each steering pair is driven by a cross-coupled pair of gates with two
inverters of delay in each feedback path. The pfet pairs use NOR gates, whose
outputs are never both high (both switches open), and the nfet pair uses NAND
gates, whose outputs are never both low. The opening switch starts to turn
off only after the closing gate has run through its delay, so both sides
conduct for about 0.1 ns on every change. All drivers run from VDDA. Sizes
come from design/size_switches.py.

The ports are listed below.

=======  =========  ==================================================
Port     Direction  Function
=======  =========  ==================================================
ICELL    in         input cascode drain, up to 2 uA flowing in
ITEST    in         test current, 1 uA flowing in
IREF2    out        waffle output, 2 uA flowing out into the mirror
SUM      inout      integrator summing node
VOUT     inout      integrator output, reset side
VCM      in         1.0 V dump and well bias
INT_EN   in         ICELL to SUM while high
TST_EN   in         ITEST to SUM while high
REF_EN   in         IREF2 to SUM while high
RST_INT  in         SUM shorted to VOUT while high
VDDA     supply     driver supply
VSS      ground
=======  =========  ==================================================

The switch devices are listed below.

==========  ==============  ======  ======  ======================================
Device      Model           W (um)  L (um)  Reason
==========  ==============  ======  ======  ======================================
XSI1, XSI2  pfet_01v8_lvt   4       0.35    3.2 kOhm at slow_cold, 6 mV at 2 uA
XST1, XST2  pfet_01v8_lvt   4       0.35    equal to ICELL, equal drop in test mode
XSR1, XSR2  nfet_01v8_lvt   2       0.35    small drain on SUM, carries 2 uA
XRS1        pfet_01v8_lvt   30      0.35    430 Ohm at slow_cold, 12 ns with 28 pF
XRS2        pfet_01v8_lvt   15      0.35    half-size dummy of XRS1
==========  ==============  ======  ======  ======================================

2 Testbench
===========

The switches_tran testbench places the block with the integrator level and
VBN from the bias cell fed 10 uA. VCM comes from 1.0 V through 1 kOhm. ICELL
and ITEST are fed 2 uA and 1 uA from VDDA and IREF2 sinks 2 uA, each source
with 1 GOhm in parallel. ICELL and IREF2 carry 100 fF and ITEST carries 1 pF
for its pad. The controls come from bench sources at VDDA levels with 0.5 ns
edges through 100 Ohm. A 0 V source in the SUM wire reads the current that
the block puts into SUM.

The sequence is listed below.

===========  ====================================================
Time (us)    Event
===========  ====================================================
0 to 1.5     RST_INT closed, every current dumped
1.5          RST_INT opens, charge read at 0.6 us after
2.2 to 2.8   leakage window, every current dumped
3.0 to 5.0   INT_EN high, ICELL into SUM
5.2 to 6.2   TST_EN high, ITEST into SUM
6.4 to 7.4   REF_EN high, IREF2 out of SUM
7.6          RST_INT closes on about 0.11 V across C_INT
===========  ====================================================

The figures are listed below.

===============  =======================================================================
Figure           Meaning
===============  =======================================================================
rst_tau_ns       close of RST_INT to VOUT - SUM at 1/e of its start
charge_fc        magnitude of the change in VOUT - SUM across the RST_INT open, x 28 pF
icell_drop_mv    ICELL less SUM, mean while INT_EN is high at 2 uA
leak_na          magnitude of the mean current into SUM with every current dumped
steer_icell_ua   mean current into SUM while INT_EN is high
steer_itest_ua   mean current into SUM while TST_EN is high
steer_iref2_ua   mean current into SUM while REF_EN is high
overlap_ns       least time, over all six changes, from the closing gate 0.2 V from its
                 on rail to the opening gate 0.2 V from that rail
iref2_v          IREF2 while REF_EN is high
===============  =======================================================================

The deck uses Gear integration, because trapezoidal ringing put about 25 uA
of alternating current on the SUM ammeter.

2.1 switches_leak
-----------------

The switches_leak testbench holds the block, the integrator and the bias
cell. RST_INT opens, 2 uA of ICELL is integrated for 256 periods, which
leaves VOUT at the bottom of its full-scale swing, and then every current
is dumped. The current into SUM is read while the open reset switch holds
the whole swing across it, the state in which the switch's channel and
junctions leak most. switches_tran reads its leakage with VOUT near VCM
and cannot see this. The figures are swing_v (VCM less VOUT while the
leakage is read) and leak_fs_na (magnitude of the mean current into SUM),
held by the row r7_sum_leak_fs.

3 Results
=========

The results below are from the schematic, switches_tran and switches_leak,
in the sign-off run named in the README (``signoff run
signoff/dualslope.toml``).

===============  ======  =========  ========  =============  ============
Figure           tt      slow_cold  fast_hot  fast_hot_1v62  Target
===============  ======  =========  ========  =============  ============
rst_tau_ns       9.7     13.2       8.1       8.2            25 or less
charge_fc        0.041   0.010      0.17      0.23           under 5
icell_drop_mv    4.9     5.8        4.6       4.6            20 or less
leak_na          0.001   0.001      0.024     0.023          under 0.1
steer_icell_ua   2.00    2.00       2.00      2.00           2
steer_itest_ua   1.00    1.00       1.00      1.00           1
steer_iref2_ua   -2.00   -2.00      -2.00     -2.00          -2
overlap_ns       0.10    0.16       0.09      0.12           above 0
iref2_v          0.99    0.87       1.00      0.97           --
swing_v          0.46    0.41       0.52      0.52           --
leak_fs_na       0.001   0.001      0.024     0.076          under 0.1
===============  ======  =========  ========  =============  ============

The leakage at tt and slow_cold is the simulator's minimum conductance
across the junctions. At fast_hot_1v62 the open reset switch's gate sits
only 0.62 V above its source and well at VCM, and with the full swing
across it the block leaks 0.05 nA more than at fast_hot with 1.98 V,
which is the channel's subthreshold current. One corner of switches_tran takes
about 4 s of CPU.

The cancellation rests on the model's even split of the channel charge
between SUM and VOUT, so an extracted netlist may read higher. The charge
figure covers the RST_INT open only. The steering switches close and open
once each per conversion, and their gate charge returns on the second
edge. That residue is not measured on its own; the conv bench's codes
hold it.

4 Failures met
==============

Each failure seen during design is listed below with its cause and fix.

1. The SUM ammeter showed about 25 uA alternating in sign from one time step
   to the next after RST_INT opened, which hid the leakage. This was
   trapezoidal ringing. The deck now integrates with Gear.
2. In the first cut the delay chains used minimum inverters, and the overlap
   at half supply was 0.09 ns. A pfet switch does not conduct until its gate
   is well below half supply, so that figure left no margin. The first
   inverter of each chain was given L = 1 um, and the overlap is now taken
   0.2 V from the rail that turns each switch on.
