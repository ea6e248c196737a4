==========================================
Gradient Matching of the Waffle Mirror
==========================================

1 Design
========

1.1 Model
---------

The gain of the converter rests on the 2:1 ratio of the waffle mirror. A
linear threshold gradient across the array moves that ratio, and the
specification asks that the waffle's worst-angle error under 1 mV/um be at
most half that of a common-centroid mirror of equal gate area, current and
overdrive. The comparison is made on the schematic, with the threshold
shift of every device given by the segmented integral model of "Current
Mirror Layout Strategies for Enhancing Matching Performance" (M.-F. Lan,
A. Tammineedi, R. Geiger).

Every gate rectangle is cut into 8 x 8 segments, and each segment takes the
threshold at its centre. Segments along the channel conduct in series and
rows across it in parallel. With a drain current that varies as exp(-g VT)
(g = gm/ID of weak inversion, 29.7 /V at 27 C), the chain and the rows lump
into one equivalent shift a device. The gradient bench writes that shift
into the device's delvto at 24 angles, 15 degrees apart, and reads the
change of the output current of each mirror against its own value without
a gradient.

Both mirrors are made of identical units (an island, or a fingered device),
so the part of each shift that depends on the unit's own shape is common to
D1 and D2 and cancels in the ratio. What is left depends on the unit
centres alone. If D1 and D2 share their centroid, the first order cancels
and the error is (g a)^2 / 2 times the difference of the second moments of
D1 and D2 along the gradient direction, where a is the gradient.

1.2 Waffle core
---------------

Each waffle island is a square drain inside four straight side gates
(N, E, S, W), with the corners of the ring over field oxide because poly.11
forbids a bend of poly over diffusion. The model integrates each side as
its own rectangle, with its channel across the drain edge (x for E and W,
y for N and S), as waffle.gates() gives them. The island map gives D1 and
D2 the same centroid and the same three second moments (x, y and xy), so
its error grows with the fourth power of the gradient.

1.3 Common-centroid mirror
--------------------------

The comparison mirror (cc_mirror) is 36 equal units in a 6 x 6 array, read
as 3 x 3 quads of 2 x 2 units. Six quads cross-couple D1 and D2, with D1 on
the rising diagonal, and three quads hold D2 only, one in each row and each
column of quads. D1 and D2 then share their centroid and their moments
along x and along y, and differ only in the xy moment (by 0.625 unit
pitches squared, 54.9 um2). Of the 512 arrangements of six cross-coupled
quads and three D2 quads with a common centroid, this one has the smallest
worst-angle error at 1 mV/um in the model. The map is listed below, top
row first, with 1 for D1 and 2 for D2.

::

    212221
    122212
    212122
    121222
    222121
    221212

Each unit is one nfet_01v8 of W = 20 L = 4 in two fingers either side of
its own drain, and it shares its sources with the units beside it in the
row. The fingers of a column run on through the rows, since every gate is
IREF. The unit count and area are those of the waffle's islands, so each
side has the waffle's W/L and gate area, and the cascodes are the waffle
core's. The pitches are the SKY130 minimum and are listed below.

======================  ========  ==========================================
Dimension               Value     Origin
======================  ========  ==========================================
Contacted diffusion     0.28 um   licon.1 (0.17) and licon.11 (0.055) twice
Finger pitch            4.28 um   L = 4 and one contacted diffusion
Unit pitch along x      8.56 um   two fingers, sources shared
Row gap                 0.27 um   difftap.3 between the drains of two rows
Unit pitch along y      10.27 um  finger width 10 and the row gap
Array along x           51.6 um   12 fingers and 13 contacted diffusions
Array along y           61.4 um   6 rows and 5 gaps
======================  ========  ==========================================

The geometry and the netlist are kept together by design/gradient.py,
which holds the map and pitches, and a test that every IREF-gated device of
the netlist has its rectangles (and the reverse) with the same drain, W, L
and finger count.

The two geometries are compared below. The waffle figures are those of a
source of 1.2 um and a hole margin of 0.1 um, as in the runs of section 3.

======================  =============================  =========================
Figure                  Waffle core                    cc_mirror
======================  =============================  =========================
Units (D1, D2)          12, 24 islands                 12, 24 units
Devices a unit          4 side gates, W = 5 L = 4      1, in 2 fingers of W = 10 L = 4
Channel direction       x on E and W, y on N and S     x
Gate area (D1, D2)      960, 1920 um2                  960, 1920 um2
W/L (D1, D2)            60, 120                        60, 120
Unit pitch              14.4 x 14.4 um                 8.56 x 10.27 um
Array                   86.4 x 86.4 um                 51.6 x 61.4 um
Second moments          x, y and xy shared             x and y shared
======================  =============================  =========================

2 Testbench
===========

The gradient bench is a command bench (benches/gradient.py). It places both
mirrors side by side, each with a 1 uA IREF of 1 GOhm and its output held
at 1.0 V, fed by one bias cell. The gradient is 1 mV/um, and the
environment variable GRADIENT_MV_PER_UM sets another for a study. Before
the deck is built, the bench checks the comparison netlist against its
geometry and stops on a mismatch. The figures are listed below.

======================  ===================================================
Figure                  Meaning
======================  ===================================================
gradient_mv_per_um      gradient of the run
waffle_worst_pct        ratio error of the waffle at its worst angle
waffle_worst_angle_deg  that angle, counterclockwise from x
cc_worst_pct            ratio error of cc_mirror at its worst angle
cc_worst_angle_deg      that angle
waffle_to_cc_ratio      ratio of the two worst errors, row waffle_gradient
======================  ===================================================

The unit tests hold the model to known answers without ngspice. At
0.01 mV/um, where the second order dominates, the error of cc_mirror must
peak on the 45 or 135 degree line, be (g a)^2 / 2 times its xy moment
difference at 45 degrees to 2 %, take the opposite value at 135 degrees,
and vanish at 0 and 90 degrees. The third order only chooses between the
two ends of one line, so 225 degrees counts as 45. Because sin 2 theta is
unchanged when x and y are exchanged, this check cannot see swapped axes.
The earlier 2 x 3 mirror (section 4) therefore stays as a second known
answer: it must peak at 150 or 330 degrees with a negative error of
(g a)^2 / 2 x 1614 um2, and a swap of x and y would move it to 120.

3 Results
=========

The results below are from the schematic at tt, with the threshold shifts
of the model, from `signoff sim signoff/dualslope.toml gradient --corner tt`
at commit f16016f (the 1 mV/um column), and the same run with
GRADIENT_MV_PER_UM = 0.1 before the bias drop was cut to 33 kOhm, which
moved the 1 mV/um figures by under 0.001. A run takes about 4 s.

======================  ==========  ==========
Figure                  1 mV/um     0.1 mV/um
======================  ==========  ==========
waffle_worst_pct        -0.534      -4.3e-5
waffle_worst_angle_deg  135         315
cc_worst_pct            2.32        0.0169
cc_worst_angle_deg      45          45
waffle_to_cc_ratio      0.230       0.0025
======================  ==========  ==========

The row waffle_gradient (at most 0.5) is met. At 0.1 mV/um the error of
cc_mirror follows sin 2 theta (0.0169 % at 45 degrees, -0.0161 % at 135,
under 1e-5 % at 0 and 90). At 1 mV/um the third order makes the two ends of
the 45 degree line unequal (2.32 % at 45, 0.76 % at 225), while the peak
stays at 45 on the 15 degree grid. The waffle's error falls by about 10^4
for a tenfold smaller gradient, as a fourth-order residual should.

The model alone (mirror_error in design/gradient.py, weak inversion at
gm/ID 29.7) gives the figures below.

============================  ============  ============
Figure                        1 mV/um       0.1 mV/um
============================  ============  ============
waffle worst (%, degrees)     -1.33, 135    -1.5e-4, 315
cc_mirror worst (%, degrees)  3.78, 45      0.0258, 45
ratio                         0.351         0.006
============================  ============  ============

The schematic errors are lower because the mirror devices run at gm/ID
24.6, not in deep weak inversion, so the exponential bends less. In a
scratch run of the bench deck at tt, a delvto of 1 mV on every D2 device
moved the ratio by -2.42 % on both mirrors, and the operating point gave
gm/ID 24.6 for a D1 device of either mirror.

A scratch run of the bench on a copy of the waffle netlist, with the drains
of the corner island D1_00 and its neighbour D2_01 exchanged, gave 8.98 % at
345 degrees on the schematic (12.9 % at 330 degrees in the model). One
misplaced island is thus a first-order error 17 times the waffle's residual,
and the island map must be checked in the drawn layout.

4 Failures Met
==============

Each failure met is listed below with its cause and fix.

1. The first comparison mirror was a 2 x 3 array, A B B over B B A, of
   units of W = 120 L = 4 in six fingers, spread over 144 x 48 um. D1 and D2
   shared a centroid but not their second moments (an x moment of 2304
   against 1152 um2), so its worst angle fell at 150 degrees. It was neither
   compact nor the cross-coupled common-centroid mirror that the
   specification names. It was rebuilt as the 6 x 6 array of cross-coupled
   quads of section 1.3, at the rule pitches, whose residual peaks at
   45 degrees.
2. The bench integrated each island as one annular ring, while the netlist
   holds four straight side gates an island (poly.11) under names such as
   XD1_00_N, and the annular corners lie over field oxide. The bench now
   takes the rectangles and channel directions from waffle.gates() and
   alters each side device.
3. A unit test of the width normalisation used a 1:2 mirror, and it passed
   with a ratio of 2 written into the code in place of W2/W1. The test now
   uses a 1:3 mirror.
