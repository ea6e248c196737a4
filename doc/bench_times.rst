Bench CPU Times
===============

1 Times of One Run
------------------

The table below gives the CPU time of one run of each bench at one corner,
taken with ``time`` around ``signoff sim`` on the schematic netlists. The
kit's model load (a few seconds) is included. The conv bench simulates three
complete converters for 14.4 us in one transient.

=================  ===========  ===================================
Bench              Corner       User CPU time
=================  ===========  ===================================
conv               tt           8 min 17 s
conv               slow_cold    6 min 05 s (before auto-zero)
conv               fast_hot     5 min 46 s (before auto-zero)
testmode           tt           2 min 14 s
comparator_tran    tt           20 s
offset_mc          tt           75 to 120 s a sample, 30 samples
switches_tran      tt           4 s
ota_ac             tt           1.3 s
rgc_ac             tt           1.9 s
rgc_op             tt           1.8 s
startup            tt           2.4 s
rgc_noise          tt           1.6 s
gradient           tt           1.7 s
mirror_dc          tt           about 1 s a sample, 30 samples
=================  ===========  ===================================

2 Budget
--------

A whole ``signoff run`` simulates conv at three corners and every other bench
that a row reads at its corners. offset_mc is not run there, because
30 samples cost 40 to 60 CPU-minutes; ``make offset-mc`` runs it and its
result is kept in the design review table.

The last clean-clone run of .ci/run on 8 cores took 5 min 58 s of wall time
and 19 min 45 s of user CPU time, of which the spec check took 351 s. On 2
cores the same CPU time stays well inside the 120-minute limit.
