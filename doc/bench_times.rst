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
conv               tt           5 min 28 s
conv               slow_cold    6 min 05 s
conv               fast_hot     5 min 46 s
testmode           tt           2 min 14 s
comparator_tran    tt           15 s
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
at its corners, about 25 CPU-minutes, which fits both the 30-minute aim on
8 cores and the 120-minute limit on 2 cores.
