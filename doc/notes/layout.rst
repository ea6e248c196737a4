Drawn Waffle Core (waffle_core)
===============================

1 Design
--------

The drawn core holds the 36 islands of the island map in design/waffle.py,
12 on D1 and 24 on D2, on a pitch of 14.4 um, inside one ring of 28 dummy
islands. The three cascodes sit in a row below the array. The drawing is
typed out by layout/waffle_core.py with gdstk from the same map and
geometry constants that type out the netlist, and the array centre is the
cell origin. `make layout` writes build/gds/waffle_core.gds, and
`make layout-png` draws doc/waffle_core.png from it.

Every island is a square drain of 5 um inside a poly ring of four straight
gates. The diffusion is a cross: the drain square and four arms of the
same 5 um width, which pass under the four gates into the source pads
shared with the neighbouring islands. The corners of the poly ring lie over
field oxide. SKY130's rule poly.11 forbids a 90-degree bend of poly over
diffusion, and a ring over continuous diffusion bends at each of its inner
corners, so no such ring is DRC clean. The poly hole clears the drain arms
by 0.1 um on each side, against the 0.075 um that poly.4 needs.

Each island therefore extracts as four devices of W = 5 um and L = 4 um, one
on each side, and the netlist has the same four devices an island, named by
side (XD1_00_N and so on). The specification's words "extracts as one
device" cannot hold in SKY130. The gate area, the ratio and the spread are
those of one device of W = 20 um, because four draws of area dL spread like
one of area 4dL.

The dimensions are listed below.

================================  =============================================
Item                              Value
================================  =============================================
Drain square and arm width (W)    5 um
Gate length (L)                   4 um
Poly hole beyond the drain arm    0.1 um each side
Source pad between facing gates   1.2 um
Poly ring, outside                13.2 um square
Island pitch                      14.4 um
Drain contacts                    16 licon and 16 mcon, 8 vias to met2
Gate contacts                     one licon in each ring corner, 4 vias to met2
Source pad contacts               6 licon and 6 mcon
Substrate taps in the array       0.6 um squares at the 49 inner crossings
Cascodes (XC1, XC2_1, XC2_2)      W = 4 um, L = 1 um, 1.2 um source and drain
Cell                              132.0 x 129.85 um, 17140 um2
================================  =============================================

1.1 Dummies
~~~~~~~~~~~

The dummy islands are the same cell as the live ones. Their drain and the
four gate contacts are strapped in met1 to the VSS grid, so gate, drain and
source are all on VSS and LVS drops them as shorted dummies. Every live
island has an island of the same drawing on all eight sides, and the island
check enforces it. A dummy cascode with every terminal on VSS stands beside
XC1 at the mirror place of XC2_2, so the cascode row is symmetric about the
array axis.

1.2 Routing of D1 and D2
~~~~~~~~~~~~~~~~~~~~~~~~

Each live row has two met2 drain tracks of 1.4 um over its drains, 0.5 to
1.9 um above and below the row centre line. D1 takes the upper track in
rows 0, 2 and 4 and the lower one in rows 1, 3 and 5, so the tracks look the
same after a half turn, as the map does. An island is strapped to its own
net's track by 8 vias on its drain pad, and its drain pad lies under both
tracks. Both tracks of a row are 127.2 um long and run across the dummies
too. D1 tracks end on a met3 spine left of the array, D2 tracks on a met3
spine right of it, and the two spines and their met3 feeds to the sources
of XC1 and XC2_1 are mirror images. The D2 feed goes on by 10 um to XC2_2.

The gates are joined by two met2 tracks a row over the ring corners, which
end on an IREF spine on each side. The left spine goes on to the drain of
XC1, which makes the diode of the mirror.

The wiring capacitance extracted by Magic (capacitance only) is 221.6 fF
on D1 and 236.9 fF on D2, counting their 83.9 fF to each other on both
(signoff run signoff/waffle_core.toml). The tracks, spines and feeds are
drawn alike. D2 carries 12 more drain pads and straps than D1, and its feed
reaches the second cascode. Wire resistance was not extracted.

1.3 Source and substrate ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The source pads sit in every gap between neighbouring islands and at the
outer ends of the dummies. A met1 VSS grid of 1.0 um lines runs over all
nine lines of pads in each direction and ends on the met1 of the substrate
ring on all four sides.
The ring is p-tap 1.0 um wide, 1.0 um beyond the outer diffusion, and has a
second bay round the cascode row. Magic's rule LU.2 needs a p-tap within
15 um of all n-diffusion, so a tap is placed in the field square where four
islands meet, under each crossing of the grid. nsdm is drawn in bands that
leave room for the psdm square of each tap, so the implants only abut.

1.4 Ports
~~~~~~~~~

The ports are labelled in the top cell, as listed below. The internal nets
D1 and D2 are labelled on their spines, so that the extracted netlist keeps
the names that the benches probe (v(xdut.d1)).

=====  =====  ========================================================
Port   Layer  Place
=====  =====  ========================================================
IREF   met3   left IREF spine, at the drain of XC1
IREF2  met3   right end of the feed from the drains of XC2_1 and XC2_2
VCASN  met1   strip joining the three cascode gates
VSS    met1   substrate ring, between the array and the cascode row
=====  =====  ========================================================

2 Island Check
--------------

LVS merges parallel devices, so it proves only the total W on D1 and on D2.
An island whose drain is strapped to the other net, paired with another
that is swapped the other way, passes LVS and DRC, yet gives up the
gradient cancellation that the map was chosen for. layout/check_islands.py
(make layout-check) therefore reads the GDS, extracts its devices and nets
with KLayout, and compares each side gate with the map: its place within
0.01 um, its W and L within 0.01 um, its gate on IREF, and its drain traced
through the cascode above it to the labelled port, IREF for D1 and IREF2
for D2. It also requires an island on all eight sides of every live
island. It prints every mismatch and ends with LAYOUT CHECK PASS or
LAYOUT CHECK FAIL, and a layout that is missing or cannot be read fails.

The planted layout fault straps the drains of D1_00 and D2_01 to each
other's track. DRC and LVS still pass on it, and the island check reports
eight mismatches, one for each side gate of the two islands.

3 Results
---------

The results below are from `signoff run signoff/waffle_core.toml` on the
GDS from `make layout`. The ratio row is simulated on the extracted core,
with the bias block as schematic and nominal devices.

===============================  ===========================================
Check                            Result
===============================  ===========================================
DRC, Magic full rules            no error
DRC, KLayout sky130A deck        no error
LVS, Magic and netgen            147 devices and 4 ports match
Extracted devices                260 (144 live side gates, 112 dummy side
                                 gates, 3 cascodes, 1 dummy cascode)
Wiring capacitance               941 fF, capacitance only
Island check                     36 islands, 144 side gates, 12 on D1,
                                 24 on D2, 28 dummy islands, 3 cascodes
Planted fault                    caught by the island check
===============================  ===========================================

The ratio row is listed below, from `signoff run signoff/waffle_core.toml`
at commit f16016f (the bias drop of 33 kOhm), with the schematic's figure
from `signoff sim signoff/dualslope.toml mirror_op --schematic` beside it. Its limit of
0.3 % either way is that of the converter's own row mirror_systematic.

===========================================  ======  =========  ========
Figure                                       tt      slow_cold  fast_hot
===========================================  ======  =========  ========
Ratio error (%), extracted, waffle_op        0.0797  0.0714     0.1277
Ratio error (%), schematic, mirror_op        0.0797  0.0714     0.1259
===========================================  ======  =========  ========

The mismatch spread of the ratio on the extracted core is 0.339 % over
30 fixed seeds at tt (row mirror_ratio_sigma of the converter's
configuration, whose waffle_core cell is this layout). The schematic gave
0.357 % in the same way (`signoff sim signoff/dualslope.toml mirror_dc
--samples 30 --schematic`). The nominal ratio at tt is the same on both, so
the difference lies in the mismatch that each seed draws for the devices of
the two netlists. Every bench of the converter that holds the mirror
simulates the drawn core.

4 Failures Met
--------------

Each failure seen while drawing the core is listed below with its cause and
fix.

1. Magic found 192 LU.2 errors: n-diffusion more than 15 um from a p-tap,
   because the ring alone is up to 50 um from the inner islands. KLayout's
   deck does not check LU.2. A tap was placed at each of the 49 inner
   crossings of the VSS grid, with nsdm drawn around it.
2. The mirror fixture instantiates the bias block, which is no cell of the
   core's own configuration, and ngspice stopped on an unknown subcircuit.
   waffle_op.sp includes the bias schematic ahead of the fixture.
3. With the layout in the converter's configuration, the planted fault that
   shortens the side gates to 0.4 um no longer moved the mismatch spread
   (0.339 % with and without it), because only the netlist was typed out
   again and the drawn core was simulated. Redrawn with 0.4 um gates, the
   first drawing shorted IREF to VSS, where the gate contact pads in the
   ring corners met the VSS grid. The gate tracks are now placed from the
   ring corner, the grid lines are 1.0 um and the corner pads 0.4 um, and
   the core redrawn with 0.4 um gates extracts with a spread of 1.31 %.
   That fault must redraw the layout as well as the netlist.
4. With the layout in the converter's configuration, the gradient bench
   stopped, because it shifts the threshold of each side gate by its
   schematic instance name, and the extracted devices are numbered. The
   gradient row is a schematic comparison, so the bench must take the
   core's schematic itself.
