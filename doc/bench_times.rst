Bench CPU Times
===============

1 Times of One Run
------------------

The table below gives the time of one run of each bench at each corner in
the sign-off run named in the README (``signoff run
signoff/dualslope.toml -j 4`` at commit 04ca052, five corners, schematic
blocks with the extracted waffle core). Each run is one ngspice thread,
and the time is from the run's deck to the last line of its log, so it
holds the kit's model load. Up to ten simulations shared the 8 cores
during that run (make range and make transfer beside it), so the times
stand above the CPU time of an idle machine by up to a quarter.

=================  ===========================  ===================================
Bench              Runs                         Time of one run
=================  ===========================  ===================================
conv               5 corners                    15 min 1 s to 17 min 11 s
comparator_hold    5 corners                    7 min 22 s to 7 min 45 s
testmode           tt                           7 min 48 s
testmode_mm        4 samples at tt              5 min 45 s to 6 min 6 s
zero               5 corners                    3 min 2 s to 3 min 25 s
integrator_step    5 corners                    63 to 84 s
comparator_tran    5 corners                    27 to 31 s
startup            5 corners                    3 to 12 s
ota_ac             5 corners                    3 to 5 s
switches_tran      5 corners                    2 to 3 s
switches_leak      5 corners                    1 s
rgc_ac, rgc_op     5 corners                    1 s
rgc_noise          5 corners                    1 s
mirror_op          5 corners                    1 s
mirror_dc          30 samples at tt             1 to 2 s
gradient           tt                           under 2 s
=================  ===========================  ===================================

The runs of the sign-off add up to 178 minutes, of which conv takes 82,
comparator_hold 38, testmode_mm 24 and zero 16.

2 Budget
--------

CI aims at 30 minutes. conv, the longest run, sets the critical path of
the spec check at about 15 minutes, and 178 minutes of runs on 8 cores
take at least 22. The spec check of the sign-off run above took
49 min 29 s on 4 cores beside the other runs. A clean-clone run of
.ci/run spends its time in the same runs, on every core of the machine,
after about a minute of build and unit tests. The runs outside CI are make targets (README, section 3): offset_mc's 30
samples, range, orders, overrange, the conversion set at 100 uF, the
transfer run and the crossings. Their times are in Transistor Runs
Outside CI and in Crossings Beyond the Locked Corners.
