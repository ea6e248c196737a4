Bench CPU Times
===============

1 Times of One Run
------------------

The table below gives the time of one run of each bench at each corner in
the sign-off run named in the README (``signoff run
signoff/dualslope.toml`` at commit 7086cac, five corners, schematic blocks
with the extracted waffle core). Each run is one ngspice thread, except
model, which runs its three transistor conversions and its block decks
four at a time, and seq_flow, whose flow uses two cores. The time is from
the run's deck to the last line of its log, so it holds the kit's model
load. Every core was busy through most of that run, and make plots ran
beside it on two more, so the times stand above those of an idle machine:
conv took 15 to 17 minutes a run in the sign-off at commit 04ca052.

=================  ===========================  ===================================
Bench              Runs                         Time of one run
=================  ===========================  ===================================
conv               5 corners                    24 min 34 s to 26 min 8 s
testmode           tt                           13 min 43 s
comparator_hold    5 corners                    8 min 6 s to 8 min 38 s
testmode_mm        4 samples at tt              6 min 32 s to 7 min 5 s
model              5 corners                    5 min 20 s to 7 min 3 s
zero               5 corners                    3 min 15 s to 4 min 7 s
seq_flow           once                         2 min 22 s
integrator_step    5 corners                    72 to 86 s
comparator_tran    5 corners                    28 to 31 s
startup            5 corners                    3 to 13 s
seq_sim            once                         5 s
ota_ac             5 corners                    2 to 3 s
switches_tran      5 corners                    2 to 3 s
gradient           tt                           3 s
switches_leak      5 corners                    1 s
rgc_ac, rgc_op     5 corners                    1 to 2 s
rgc_noise          5 corners                    1 s
mirror_op          5 corners                    1 s
mirror_dc          30 samples at tt             1 s
=================  ===========================  ===================================

The runs of that sign-off add up to 273 minutes of run time, of which conv
takes 127, comparator_hold 42, model 32, testmode_mm 27 and zero 18. The
spec check took 39 min 23 s.

2 Budget
--------

CI aims at 30 minutes. conv, the longest run, sets the critical path of
the spec check at about 15 minutes on an idle machine, and the spec
check's runs keep eight cores busy for well over that. The model bench
adds its block decks and three single-converter conversions at each
corner, about 10 CPU-minutes, and its planted fault runs the bench again
at every corner after the spec check. The model bench first ran conv's
three-converter deck for its transistor codes, which took 17 minutes a
corner and, with its fault, brought the whole sign-off near an hour; the
single-converter runs cost about half the CPU and run side by side. A
clean-clone run of .ci/run spends its time in the same runs, on every core
of the machine, after about a minute of build and unit tests. A clean
clone of commit 6e30a0d, whose netlists and benches are those of the
sign-off run, took 60 min 20 s in .ci/run on 8 cores with an empty HOME:
the spec check 46 min 21 s and the planted faults 13 min 4 s, with 400
CPU-minutes of user time in all. That is twice the 30-minute aim and over
twice the 180 CPU-minutes. The runs outside CI are make targets (README, section 3):
offset_mc's 30 samples, range, orders, overrange, the conversion set at
100 uF, the transfer run and the crossings. Their times are in Transistor
Runs Outside CI and in Crossings Beyond the Locked Corners.
