Crossings Beyond the Locked Corners
===================================

1 Corners and Commands
----------------------

The specification's ranges (1.62 to 1.98 V, -40 to 125 C, and the kit's
process and passive corners) allow crossings that the four locked corners
do not reach. benches/crossings.toml adds four of them to the converter's
configuration:

================  =======  ========  ===============  =======
Corner            Process  VDDA (V)  Temperature (C)  R and C
================  =======  ========  ===============  =======
slow_hot_1v62     ss       1.62      125              high
fast_cold_1v62    ff       1.62      -40              low
slow_cold_rc_low  ss       1.62      -40              low
fast_hot_rc_high  ff       1.98      125              high
================  =======  ========  ===============  =======

``make crossings`` runs each block's short benches, one conversion set and
a zero conversion there:

    signoff sim benches/crossings.toml bias_op mirror_op ota_ac
        integrator_step rgc_op rgc_ac rgc_noise startup switches_tran
        switches_leak comparator_tran comparator_hold conv zero
        --corner slow_hot_1v62,fast_cold_1v62,slow_cold_rc_low,fast_hot_rc_high

Every figure below is from the schematic blocks with the extracted waffle
core and nominal devices, and is held to the rows of signoff/dualslope.toml
as signoff sim prints them.

2 First Run: One Row Missed
---------------------------

The first run, at commit 10b815f (with rgc_noise run afterwards by the
same command at that commit), met every row at every crossing but
one. At fast_hot_rc_high conv's fractional count at 1 uA read 127.593,
below the own row r3_frac_100 (127.65 to 128.35), with codes 32, 128 and
225 and a gain error of -0.30 % FS. The count is short by the gain error
and not by the decision delay: the intercept at 0 uA (offset_counts) was
-0.03 count, and -0.30 % of 128 is the other 0.38 count. mirror_op read a
ratio error of 0.20 % there against 0.12 % at fast_hot: the bias drop on
high-R res_high_po raised the mirror's drains to 0.25 V while the
waffle's VGS fell to 0.31 V at 125 C, which left the input cascode 64 mV
of VDS (design review, F16).

A scan of the drop's length on mirror_op at all eight corners and
crossings gave the worst ratio errors below, and L = 36 (33 kOhm) was
taken:

===========  ==================  ===========================
XRS L (um)   Worst ratio error   Where
===========  ==================  ===========================
42           0.204 %             fast_hot_rc_high
36           0.134 %             fast_hot_1v62
32           0.161 %             fast_hot_1v62
28           0.212 %             fast_hot_1v62
===========  ==================  ===========================

A shorter drop leaves the waffle's drains too low at the hot corners,
0.12 V at fast_hot_1v62 with L = 28, where a device in weak inversion
needs about 4 kT/q (0.14 V at 125 C) to saturate, so the waffle's own
output conductance takes over.

3 Second Run
------------

The second run, ``make crossings`` at commit f16016f with the 33 kOhm
drop, met every row at every crossing (``signoff sim`` printed no miss).
fast_hot_rc_high then became the fifth corner of signoff/dualslope.toml,
so CI holds every row there too; the other three stay outside CI. The run
took 109 CPU-minutes. The main figures are below; the limits are those of
the rows in signoff/dualslope.toml.

===========================  =============  ==============  ================  ================
Figure                       slow_hot_1v62  fast_cold_1v62  slow_cold_rc_low  fast_hot_rc_high
===========================  =============  ==============  ================  ================
Codes at 0.25, 1, 1.75 uA    32, 128, 224   32, 128, 224    32, 128, 224      32, 128, 225
Count at 1 uA (r3)           127.825        127.856         127.873           127.686
Gain error (% FS)            -0.168         -0.139          -0.140            -0.224
Offset (counts)              +0.035         +0.032          +0.050            -0.029
Code and OVR at 0 uA         0, 0           0, 0            0, 0              0, 0
VDDA current (uA)            143.0          137.5           133.2             156.0
Mirror ratio error (%)       0.098          0.092           0.108             0.130
Input cascode VDS (mV)       161            356             409               93
OTA phase margin (deg)       74.9           65.9            62.7              79.2
OTA GBW (MHz)                71.9           123.3           117.6             77.8
OTA DC gain, 0.25 V (dB)     81.2           83.8            83.3              83.1
OTA headroom (mV)            127            85              57                163
First-decision lag (per.)    0.167          0.104           0.100             0.156
Input phase margin (deg)     78.6           75.7            77.6              77.0
Booster rail margin (V)      0.69           0.67            0.50              0.89
Cell noise, 100 nF (LSB)     0.55           0.49            0.54              0.49
WE error at release (mV)     0.079          0.077           0.065             0.073
Reset time constant (ns)     12.8           7.1             10.8              10.0
Leak into SUM, full (nA)     0.024          0.001           0.001             0.024
Comparator delay (ns)        1.55           1.15            2.36              1.04
Comparator resolves          1              1               1                 1
Hold drift (LSB)             -0.050         -0.045          -0.071            -0.038
===========================  =============  ==============  ================  ================

The closest rows are r3_frac_100 at fast_hot_rc_high (127.686 against
127.65), where the gain error still takes 0.29 count, and the OTA's
headroom at slow_cold_rc_low (57 mV against 50). The 1.75 uA conversion
reads 225 at fast_hot_rc_high from 223.47, the simulator's held-node
residue of design review F14.
