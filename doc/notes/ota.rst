==============================
Integrator OTA and integrator
==============================

1 Design
========

The integrator OTA is a two-stage Miller amplifier. An nfet_01v8 input pair
with its input at VCM (1.0 V) drives a pfet_01v8_lvt mirror load, and a
pfet_01v8_lvt common-source stage drives VOUT against an nfet_01v8 sink. The
tail and the sink mirror VBN directly at L = 2 um, so both currents follow the
bias cell at every corner. Compensation is a 0.43 pF cap_mim_m3_1 in series
with a res_high_po nulling resistor. Sizes come from design/size_ota.py, which
reads the gm/ID tables.

The integrator level places the OTA with INP on VCM and INN on SUM, and a
28 pF array of 16 cap_mim_m3_1 units (29.4 x 29.4 um) from SUM to VOUT. The
bottom plate (c1) is on VOUT. The array is a subcircuit of its own,
integrator_array, so that the loop-gain testbench can open the loop between
the array and the OTA input. Wire loads and the bottom-plate parasitic are
estimates, not extraction.

The devices and their reasons are listed below.

========  ==============  ======  =====  =======  =====================================
Device    Model           W (um)  L (um)  Current  Reason
========  ==============  ======  =====  =======  =====================================
XM1, XM2  nfet_01v8       8       1      4.2 uA   gm/ID near 19 for GBW per uA
XM3, XM4  pfet_01v8_lvt   6       2      4.2 uA   first-stage gain, small mirror pole
XM5       pfet_01v8_lvt   30      1      30 uA    VSG equal to XM4's, low offset
XM6       nfet_01v8       18      2      30 uA    mirror of VBN
XM7       nfet_01v8       5       2      8.3 uA   mirror of VBN
XRZ       res_high_po     0.35    14     --       12.8 kOhm, zero under the output pole
XCC       cap_mim_m3_1    14.5    14.5   --       0.43 pF
========  ==============  ======  =====  =======  =====================================

The loads estimated in the integrator level are given below.

=======  ========  ============================================
Node     Load      Source of the estimate
=======  ========  ============================================
SUM      30 fF     150 um of met2 from the switches to the array
VOUT     50 fF     250 um of route to the array and comparator
VOUT     250 fF    met3 bottom plate, 13,830 um2 and 1,880 um of edge
=======  ========  ============================================

2 Loop-gain testbench
=====================

The ota_ac testbench measures the loop gain of the integrator with the
converter's loads: 0.1 pF of switch junctions on SUM, 50 fF of comparator
input and 50 fF of its wire on VOUT, VCM from a 1.0 V source through 1 kOhm,
and VBN from the bias cell fed 10 uA. The comparator load is a first-cut
figure, because that block is designed in parallel. A 1e12 H bench inductor
from VOUT to SUM sets the DC operating point in place of RST_INT, and a
bench source in series with it places VOUT at 0.25, 0.7, 1.0 and 1.2 V.

The loop is opened by Middlebrook's double injection at the OTA input, so the
loading of SUM by the input pair is kept. The method was checked against an
ideally opened replica of a loaded toy loop, and the two agreed to 1e-9 dB
and in phase. The DC gain is the OTA's own, VOUT over the differential input
at 10 Hz, in the same runs. The deck does not set vdd, because a deck-level
parameter would replace the corner's supply.

The figures below are from the schematic, ota_ac, at each corner. The phase
margin, GBW and DC gain are the worst of the four output levels. The offset
and headroom are at VOUT = VCM, and headroom is the least VDS - VDSAT of the
seven transistors.

==================  ======  =========  ========  ============
Figure              tt      slow_cold  fast_hot  Target
==================  ======  =========  ========  ============
phase_margin_deg    76.8    78.7       65.8      60 or more
gbw_mhz             31.0    48.3       22.8      20 or more
dc_gain_db          69.6    71.4       58.6      70 or more
dc_gain_db_out100   75.4    74.6       70.0      70 or more
idd_ua              39.4    39.7       39.0      40
offset_mv           0.35    0.25       0.76      0.5 nominal
headroom_mv         166     147        147       50 at slow_cold
==================  ======  =========  ========  ============

One corner takes about 1 s of CPU.

3 Open items
============

The DC gain at VOUT = 0.25 V misses 70 dB at tt (69.6 dB) and at fast_hot
(58.6 dB). At 125 C the sink XM6 has a VDSAT of 0.195 V, so at 0.25 V it is
at the edge of saturation and its output conductance is eight times that at
1.0 V. Its inversion level is that of the bias cell's VBN diode, which a
plain mirror cannot change. At fast_hot the gain at 0.7 to 1.2 V is 69.4 to
70.0 dB.

4 Failures met
==============

Each failure seen during design is listed below with its cause and fix.

1. The integrator loop could not be opened from a testbench, because the OTA
   input and the array met inside one subcircuit. The array was moved into
   integrator_array, which the integrator instantiates with the OTA.
2. With Rz near 1/gm of XM5 (4.4 um, 4.4 kOhm) and Cc 0.5 pF, the phase
   margin was 59 degrees at tt and 51 degrees at fast_hot. The output pole
   falls with gm of XM5 at 125 C. Rz was raised to 12.8 kOhm, which puts
   the zero under the output pole, and Cc cut to 0.43 pF to recover GBW.
   The margin became 66 degrees at fast_hot.
3. A local low-inversion bias for the tail and sink (a 2 uA turn-around and
   a wide nfet diode) lifted the fast_hot gain at 0.25 V from 58.6 to 63 dB,
   but the supply current spread from 32 to 43 uA over corners. The narrow
   W = 1.2 um mirror of VBN and three chained mirrors were the cause. It was
   not kept.
4. XM5 at L = 1.5 um, or loads at L = 4 um, added 2 dB of gain but cut the
   phase margin to 50 to 59 degrees. Neither was kept.
