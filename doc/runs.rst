Transistor Runs Outside CI
==========================

1 How the Runs Were Made
------------------------

The runs below answer the open runs of the first design review (R2, R5,
R7, R8), the range ends of F5, the transfer that the model will be held
against, and the offset of C2. Each is a make target (README, section 3)
that calls ``signoff sim`` on benches/runs.toml, which includes
signoff/dualslope.toml, so the netlists are those of the sign-off: every
block a schematic netlist, the kit's standard cells at transistor level,
and the waffle core extracted from its layout. Devices are nominal except
in offset_mc. The runs of sections 3 to 5 (overrange, orders, C_CELL)
were made at commit 3cfdbe0. The bias drop of the mirror's cascodes was
then cut from 40 to 33 kOhm (design review, F16), which moved the mirror
ratio by at most 0.017 % at the locked corners, 0.04 count at full scale,
and those runs were not repeated. The runs of sections 2, 6 and 7 (range,
transfer, offset) were made at commit f16016f; its netlists are unchanged
since, and its decks only by the name of the clock-advance parameter and
the waveform files of the datasheet's plots. The sequencer has since taken
CMP through a decision flop (design review, F18), which leaves every code
as it was by design, and these runs were not repeated with it. All ran at the four locked corners unless a section says
otherwise:

=================  ==========================================================
Target             Command
=================  ==========================================================
make range         signoff sim benches/runs.toml range --corner ALL
make overrange     signoff sim benches/runs.toml overrange --corner ALL
make orders        signoff sim benches/runs.toml orders --corner ALL
make conv-100u     signoff sim benches/runs.toml conv --at ccell=100n,100u
                   --corner ALL
make transfer      signoff sim benches/runs.toml conv --at icell1=..
                   --at icell2=.. --at icell3=.. --corner ALL, four sets,
                   then benches/transfer.py
make offset-mc     signoff sim signoff/dualslope.toml offset_mc --corner tt
                   --samples 30
=================  ==========================================================

ALL is tt, slow_cold, fast_hot and fast_hot_1v62. The conversion decks
are described in the conversion notes (section 1.3). Codes are read from
DOUT after DONE, fractional counts from VOUT as in the conv bench.

2 Range Ends (F5)
-----------------

make range converts 7.8125 nA and 1.99219 uA, the centres of codes 1 and
255, and 2.05 uA, above full scale. The zero conversion is a row of the
sign-off (f5_zero_code and f5_zero_overrange): 0 uA read 0 without OVR at
all five corners. make range at commit f16016f, at reltol 1e-4, gave the
figures below in 78 CPU-minutes.

=============  ========  ========  =========  =========  ==========  =========
Corner         Code 1    Count     Code 255   Count      Over: code  Over:
               LSB, OVR  1 LSB     LSB, OVR   255 LSB    and count   OVR
=============  ========  ========  =========  =========  ==========  =========
tt             1, 0      0.998     255, 0     254.62     255, 262.0  1
slow_cold      1, 0      1.042     255, 0     254.75     255, 262.1  1
fast_hot       1, 0      0.980     255, 0     254.43     255, 261.8  1
fast_hot_1v62  1, 0      0.992     255, 0     254.45     255, 261.8  1
=============  ========  ========  =========  =========  ==========  =========

The first and last codes and overrange read correctly at every corner.
Above full scale the comparator never trips, so that count is
extrapolated from VOUT's slope (extrapolated_counts 1 in each run).

The first run of make range, at commit 3cfdbe0 and the default
tolerances, read the same except at fast_hot, where the 255 LSB
conversion came out as 255 with OVR from a fractional count of 254.45: the
comparator tripped at the 256th count, and the sequencer clamped the code
and set the flag. The same deck at reltol 1e-4, in a scratch copy at
fast_hot on the same netlists, read 255 without OVR from the same count.
This is the residue of F14 (design review): the comparator's held nodes
take a charge error from the simulator's tolerances at every latch
decision, so the trip falls later the longer DEINT runs, and at fast_hot
it reaches about a count at full scale. The range deck therefore runs at
reltol 1e-4, at about twice the CPU time; conv, which CI runs, stays at
the default tolerances.

3 Overrange and the Long Reset (R8)
-----------------------------------

make overrange runs a test-mode conversion with 8 uA on ITEST, which
never trips, then a normal one at 1 uA. The table below gives its figures;
it took 36 CPU-minutes in all.

=============  ========  ========  ==========  ======  =======  =========  ==========
Corner         8 uA      8 uA      Integrate   Reset   1 uA     1 uA OVR   1 uA count
               DOUT      OVR       (periods)   (per.)  DOUT
=============  ========  ========  ==========  ======  =======  =========  ==========
tt             511       1         512.0       34.0    128      0          127.823
slow_cold      511       1         512.0       34.0    128      0          127.906
fast_hot       511       1         512.0       34.0    128      0          127.717
fast_hot_1v62  511       1         512.0       34.0    128      0          127.742
=============  ========  ========  ==========  ======  =======  =========  ==========

The reset after the overrange lasts 34 periods (the 32-period long reset
and the two of DONE), and the 1 uA conversion after it reads the same
fractional count as conv's converter at 1 uA to within 0.003 count: the
overrange leaves nothing behind.

4 Codes in Both Orders (R2)
---------------------------

make orders runs two conversions in a row in each of three converters, at
0.25, 1 and 1.95 uA, so that each second conversion follows its first
one's residue through the 4-period reset. The table below gives the codes
and fractional counts of the first and second conversions; it took 109
CPU-minutes in all.

=============  ==============  ==============  ==============  ===========
Corner         0.25 uA         1 uA            1.95 uA         Largest
               codes, counts   codes, counts   codes, counts   shift
=============  ==============  ==============  ==============  ===========
tt             32, 32          128, 128        249, 249        +0.0006
               31.959, 31.958  127.825,        249.257,
                               127.825         249.258
slow_cold      32, 32          128, 128        250, 250        +0.0006
               32.007, 32.007  127.905,        249.375,
                               127.905         249.375
fast_hot       32, 32          128, 128        251, 251        -0.0004
               31.918, 31.918  127.717,        249.063,
                               127.717         249.064
fast_hot_1v62  32, 32          128, 128        250, 250        -0.0012
               31.935, 31.934  127.745,        249.103,
                               127.744         249.103
=============  ==============  ==============  ==============  ===========

No conversion moved the next one by more than 0.0012 count, whether it
followed a low or a high one: the 4-period reset leaves no residue that
the count can see. Each second conversion follows one at its own current,
because no bench steps the cell current (R5). What a conversion leaves on
C_INT is its overshoot past the trip, the code less the fractional count,
which does not grow with the input; the first conversions above left from
-0.26 to +1.94 count of it.
A 1 uA conversion after one far above full scale is in section 3; no run
has one after a conversion at 0 uA. No OVR was set. The 1.95 uA codes read up to 2 above
the rounded fractional count at fast_hot, the held-node residue of the
simulator (section 2, design review F14).

5 C_CELL of 100 uF against 100 nF (R5), and the Offset (R7)
-----------------------------------------------------------

make conv-100u runs the conv bench with C_CELL at 100 nF and at 100 uF.
Each converter starts from its own operating point at a constant current,
so the cell capacitance sets only the input's time constant. The table
below gives the fractional counts, the gain error and offset_counts, the
intercept at 0 uA of the line through the first and third converters'
counts against their measured WE currents; the run took 117 CPU-minutes
in all.

=============  =======  ============================  ==========  =============
Corner         C_CELL   Counts at 0.25, 1, 1.75 uA    Gain error  Offset
                                                      (% FS)      (counts)
=============  =======  ============================  ==========  =============
tt             100 nF   31.959, 127.825, 223.692      -0.139      +0.001
tt             100 uF   31.959, 127.825, 223.692      -0.139      +0.001
slow_cold      100 nF   32.007, 127.905, 223.802      -0.107      +0.040
slow_cold      100 uF   32.007, 127.905, 223.802      -0.107      +0.040
fast_hot       100 nF   31.918, 127.717, 223.517      -0.209      -0.017
fast_hot       100 uF   31.918, 127.718, 223.517      -0.209      -0.017
fast_hot_1v62  100 nF   31.935, 127.745, 223.555      -0.198      -0.005
fast_hot_1v62  100 uF   31.935, 127.745, 223.555      -0.198      -0.005
=============  =======  ============================  ==========  =============

The codes were 32, 128 and 224 in every run but fast_hot, where the
1.75 uA conversion read 225 at both capacitances (section 2). 100 uF moves
no count by more than 0.001. The offset at fast_hot differs from tt's by
-0.018 count, the equivalent of 0.14 nA at the input. The leakage into
SUM that R7 feared is 0.024 nA at fast_hot (switches_tran), 0.003 count,
so most of the difference is the residue of the comparator and the
switches' charge, and all of it stays under 0.02 LSB.

6 Transfer
----------

make transfer ran conv at four sets of three currents, twelve from 0 to
1.995 uA, at the four locked corners, in 228 CPU-minutes, and
benches/transfer.py wrote the table below from the runs. "Ideal" is 128
counts a uA; "Count" is the fractional count from VOUT. "Model" is the
model's code at the same current and corner, read from the transitions of
``signoff sim benches/runs.toml model_only --corner ALL`` at commit
8a0eb10 (``benches/transfer.py --model``), whose parameters come from the
block decks at that corner.

=============  ============  ======  ====  =======  ==========  ===========  =====  ============
Corner         Current (uA)  Ideal   Code  Count    Code error  Count error  Model  Model - code
=============  ============  ======  ====  =======  ==========  ===========  =====  ============
fast_hot       0.0000        0.00    0     0.203    +0.00       +0.203       0      +0
fast_hot       0.1000        12.80   13    12.756   +0.20       -0.044       13     +0
fast_hot       0.3000        38.40   39    38.301   +0.60       -0.099       38     -1
fast_hot       0.5000        64.00   64    63.845   +0.00       -0.155       64     +0
fast_hot       0.7000        89.60   90    89.388   +0.40       -0.212       90     +0
fast_hot       0.9000        115.20  116   114.932  +0.80       -0.268       115    -1
fast_hot       1.1000        140.80  141   140.476  +0.20       -0.324       141    +0
fast_hot       1.3000        166.40  167   166.021  +0.60       -0.379       166    -1
fast_hot       1.5000        192.00  192   191.564  +0.00       -0.436       192    +0
fast_hot       1.7000        217.60  218   217.106  +0.40       -0.494       217    -1
fast_hot       1.9000        243.20  244   242.650  +0.80       -0.550       243    -1
fast_hot       1.9950        255.36  255   254.784  -0.36       -0.576       255    +0
fast_hot_1v62  0.0000        0.00    0     0.223    +0.00       +0.223       0      +0
fast_hot_1v62  0.1000        12.80   13    12.770   +0.20       -0.030       13     +0
fast_hot_1v62  0.3000        38.40   38    38.317   -0.40       -0.083       38     +0
fast_hot_1v62  0.5000        64.00   64    63.862   +0.00       -0.138       64     +0
fast_hot_1v62  0.7000        89.60   90    89.408   +0.40       -0.192       90     +0
fast_hot_1v62  0.9000        115.20  115   114.953  -0.20       -0.247       115    +0
fast_hot_1v62  1.1000        140.80  141   140.499  +0.20       -0.301       141    +0
fast_hot_1v62  1.3000        166.40  166   166.045  -0.40       -0.355       166    +0
fast_hot_1v62  1.5000        192.00  192   191.590  +0.00       -0.410       192    +0
fast_hot_1v62  1.7000        217.60  218   217.134  +0.40       -0.466       217    -1
fast_hot_1v62  1.9000        243.20  243   242.678  -0.20       -0.522       243    +0
fast_hot_1v62  1.9950        255.36  255   254.813  -0.36       -0.547       255    +0
slow_cold      0.0000        0.00    0     0.194    +0.00       +0.194       0      +0
slow_cold      0.1000        12.80   13    12.828   +0.20       +0.028       13     +0
slow_cold      0.3000        38.40   39    38.399   +0.60       -0.001       38     -1
slow_cold      0.5000        64.00   64    63.970   +0.00       -0.030       64     +0
slow_cold      0.7000        89.60   90    89.540   +0.40       -0.060       90     +0
slow_cold      0.9000        115.20  115   115.112  -0.20       -0.088       115    +0
slow_cold      1.1000        140.80  141   140.682  +0.20       -0.118       141    +0
slow_cold      1.3000        166.40  167   166.254  +0.60       -0.146       166    -1
slow_cold      1.5000        192.00  192   191.825  +0.00       -0.175       192    +0
slow_cold      1.7000        217.60  218   217.395  +0.40       -0.205       217    -1
slow_cold      1.9000        243.20  243   242.967  -0.20       -0.233       243    +0
slow_cold      1.9950        255.36  255   255.113  -0.36       -0.247       255    +0
tt             0.0000        0.00    0     0.187    +0.00       +0.187       0      +0
tt             0.1000        12.80   13    12.783   +0.20       -0.017       13     +0
tt             0.3000        38.40   39    38.346   +0.60       -0.054       38     -1
tt             0.5000        64.00   64    63.908   +0.00       -0.092       64     +0
tt             0.7000        89.60   90    89.469   +0.40       -0.131       90     +0
tt             0.9000        115.20  115   115.033  -0.20       -0.167       115    +0
tt             1.1000        140.80  141   140.594  +0.20       -0.206       141    +0
tt             1.3000        166.40  166   166.156  -0.40       -0.244       166    +0
tt             1.5000        192.00  192   191.717  +0.00       -0.283       192    +0
tt             1.7000        217.60  217   217.279  -0.60       -0.321       217    +0
tt             1.9000        243.20  243   242.841  -0.20       -0.359       243    +0
tt             1.9950        255.36  255   254.983  -0.36       -0.377       255    +0
=============  ============  ======  ====  =======  ==========  ===========  =====  ============

The fractional counts lie on a straight line: a least-squares line through
the eleven non-zero currents of each corner leaves at most 0.0016 count
(tt 0.0014, slow_cold 0.0007, fast_hot 0.0015, fast_hot_1v62 0.0016), and
its slope is 0.9985, 0.9989, 0.9978 and 0.9979 of the ideal. So the OTA,
whose DC gain is 78 dB or more over the swing since the folded cascode
(design review, R4), costs no linearity that the count can see. At 0 uA
the count is 0.19 to 0.22: REF_EN's step pulls VOUT 2.0 to 3.0 mV down
(integrator_step), and the ramp brings it back through its level a fifth
of a period later; the code is 0.

The codes follow the counts with a fixed rounding point at tt (a count
whose fraction is 0.32 or more reads the next code), which is the decision
instant against the clock edge that the count starts from. At fast_hot
that point moves with the count, to a full code late at 115 counts and
beyond, and 1.995 uA read 255 with OVR at slow_cold and fast_hot from
counts of 255.11 and 254.78. This is the held-node residue of section 2
(design review, F14): conv runs at ngspice's default tolerances, and the
comparator's held nodes take a charge error at every latch decision, so
the error grows with the count. The counts do not carry it.

The model's codes agree with the transistor codes within one code at all
48 points, and 38 of them are equal. Every difference has the model one
lower: one point at tt, three at slow_cold, five at fast_hot and one at
fast_hot_1v62. The model reads the next code from a count whose fraction
is about 0.5, where the transistors do from about 0.32 at tt. The
comparator's lag behind VOUT, which the model takes from model_timing, is
under 1 ns at every corner (model notes, section 2) and does not account
for the 0.18 period between the two. At fast_hot the held-node residue
above adds its own code late on the transistors. The model's DNL and INL
at these corners are 0.014 to 0.032 LSB and 0.012 to 0.040 LSB.

7 Offset at Charge Balance (C2)
-------------------------------

make offset-mc ran offset_mc at tt over 30 fixed seeds in 65 CPU-minutes.
The offset left at charge balance after the auto-zero was 0.57 LSB sigma,
with a mean of -0.03 LSB and samples from -0.99 to +1.33 LSB, against the
project's budget of 0.15 LSB sigma, which stays open (signoff/pending).
The comparator notes (section 3) compare it with the earlier designs. The
test-mode samples of the sign-off show the same spread in the part's own
reading: their counts trail the fractional counts by 0.28 to 1.46 count,
against 0.28 with nominal devices, and the ratio errors stay within
-0.52 to -0.09 % (row testmode_ratio_mismatch).
