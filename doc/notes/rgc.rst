Regulated-Cascode Input (rgc)
=============================

1 Design
--------

The cell current enters the WE pin and leaves through a pfet_01v8_lvt
cascode (XMC) whose drain is ICELL. A two-stage booster compares the cascode
source with VWE and drives the cascode gate, so the source is held at VWE
and the whole cell current reaches ICELL. ICELL sits near 1.0 V, at SUM or
at the VCM dump.

A 5 kOhm res_high_po (XRS) is placed between the WE pin and the node that
the booster senses and the cascode source sits on (SENSE). Without it the
cell capacitance makes SENSE an AC ground, and the booster input noise
reaches ICELL multiplied by the cascode gm and the booster gain (section 6).
With it the loop holds SENSE at VWE, and WE sits I x 5.1 kOhm above VWE.

The booster has an nfet_01v8 input pair with pfet_01v8_lvt mirror loads
and a pfet_01v8_lvt common-source second stage. It is compensated by a
Miller capacitor of about 1 pF from GATE to the first-stage output. Both
stages take 2 uA from VBN. The cascode well is tied to VDDA, because SENSE
starts at 0 V after power-up and a well on SENSE would forward-bias the
drain junction from ICELL.

A pfet_01v8 switch (XMP) connects VWE to WE while WE_PRE is high and
charges a discharged cell to VWE. It has the standard threshold because its
gate sits at VDDA when it is open, only 0.32 V above its source at 1.62 V,
where an lvt device conducts at 125 C. Its well is on VWE, so the WE
junction sees only the drop across XRS. An inverter inside the block drives
its gate from WE_PRE.

2 Ports
-------

The block is ``.subckt rgc WE VWE ICELL WE_PRE VBN VDDA VSS``.

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
WE        in         cell current, 0 to 2 uA, C_CELL 100 nF to 100 uF
VWE       in         working-electrode potential, 1.30 V
ICELL     out        cell current to the steering switches, near 1.0 V
WE_PRE    in         precharge, VDDD levels, high once RST_N is held low
VBN       in         bias, 1.67 uA for each um of nfet_01v8 at L = 2
VDDA      supply     1.62 to 1.98 V
VSS       ground
========  =========  ==================================================

3 Devices
---------

The sizes below are printed with their gm/ID figures by design/size_rgc.py.

======  ==================  =========  ========  ==============================
Name    Device              W (um)     L (um)    Role
======  ==================  =========  ========  ==============================
XMC     pfet_01v8_lvt       10         1         cascode, gm/ID 14 at 2 uA
XRS     res_high_po         0.35       4.2       sense resistor, 5.1 kOhm
XM1/2   nfet_01v8           16         8         input pair, 1 uA each
XM3/4   pfet_01v8_lvt       4          4         first-stage mirror loads
XMT     nfet_01v8           1.2        2         tail, 2 uA
XM5     pfet_01v8_lvt       8          4         second stage
XM6     nfet_01v8           1.2        2         second-stage sink, 2 uA
XCC     cap_mim_m3_1        22         22        Miller capacitor, 0.97 pF
XMP     pfet_01v8           50         0.15      precharge switch, 150 Ohm
XMDN    nfet_01v8           1          0.15      precharge driver
XMDP    pfet_01v8           2          0.15      precharge driver
======  ==================  =========  ========  ==============================

4 Results
---------

The table below lists every figure of the four benches, on the schematic, at
the four locked corners (tt; slow_cold at ss 1.62 V -40 C; fast_hot at ff
1.98 V 125 C; fast_hot_1v62 at ff 1.62 V 125 C), from the sign-off run
named in the README. ICELL is loaded by the switches block steering it
into SUM, which a 1.0 V source holds as the integrator's virtual ground,
and VBN comes from the bias cell fed with 10 uA.

=================================  =========  ======  =========  ========  =============
Figure                             Bench      tt      slow_cold  fast_hot  fast_hot_1v62
=================================  =========  ======  =========  ========  =============
phase_margin_deg (2 uA, 100 nF)    rgc_ac     77.1    75.6       78.9      79.2
phase_margin_025_deg (100 nF)      rgc_ac     87.6    87.5       88.0      88.1
phase_margin_100u_deg (2 uA)       rgc_ac     77.1    75.7       79.0      79.2
phase_margin_025_100u_deg          rgc_ac     87.9    87.7       88.3      88.4
ugf_khz (2 uA, 100 nF)             rgc_ac     362     407        306       298
we_error_mv (pin)                  rgc_op     10.25   11.01      9.51      9.50
sense_error_mv (SENSE)             rgc_op     0.040   0.046      0.068     0.089
booster_rail_margin_v              rgc_op     0.67    0.50       0.89      0.52
rout_gohm                          rgc_op     95      99         0.25      0.23
idd_ua                             rgc_op     3.28    2.77       3.87      3.88
icell_error_pa                     rgc_op     0.3     0.1        80        194
we_error_mv_100n                   startup    0.078   0.065      0.073     0.065
we_error_mv_100u                   startup    0.050   0.037      0.044     0.043
icell_noise_lsb_100n               rgc_noise  0.51    0.41       0.65      0.65
icell_noise_lsb_100u               rgc_noise  0.54    0.44       0.68      0.68
=================================  =========  ======  =========  ========  =============

The op figures are the worse of 0.25 and 2 uA. At 125 C the output
resistance and the lost current are those of the open dump switch in the
switches block, whose leakage to VCM changes with the ICELL voltage; SUM
moves by well under 1 mV in the converter, so this costs under 4 pA. The
lost current of 194 pA at fast_hot_1v62 is 0.01 % of full scale. Crossing
runs are recorded in Crossings Beyond the Locked Corners.

5 Loop Gain
-----------

The loop runs from SENSE through the booster and GATE to the cascode and
back to SENSE, all inside the block, so no port can open it. rgc_ac drives
VWE with the AC source and takes the loop gain from the follower response
H = SENSE/VWE as T = H/(1 - H). This holds because VWE enters only at the
booster input, where SENSE is fed back.

The method was checked at tt on a copy of the block with a probe inserted
at the cascode gate. Middlebrook's double injection gave a crossing of
360 kHz and 77.1 degrees, against 359 kHz and 77.3 degrees from the
follower.

Above 1/(2 pi R C_CELL) the cell is a short and the plant gain is
gm R/(1 + gm R), 0.12 at 2 uA and 0.02 at 0.25 uA. The crossing is then the
booster GBW times that fraction and does not depend on C_CELL, which is why
the 100 nF and 100 uF margins agree.

6 Input Noise
-------------

rgc_noise runs .noise with ICELL sensed by a 1 Ohm transresistance and
weights the output spectrum with the sinc-squared response of a 6.4 us
average from 1 Hz upward. The result is the rms ICELL noise over one
integration window, in LSB of 7.81 nA. ngspice devices are silent in
transient, so this is an estimate from .noise only. The worse of 0.25 and
2 uA is reported.

The noise figures of three variants are given below (rgc_noise, tt,
schematic, W/L in um). The first was run on a copy of the block.

================================================  ==========  ==========
Variant                                           100 nF      100 uF
================================================  ==========  ==========
sense resistor shorted, pair 16/8, loads 4/4     63 LSB      209 LSB
5 kOhm sense resistor, pair 8/4, loads 4/2        0.67 LSB    0.75 LSB
5 kOhm sense resistor, pair 16/8, loads 4/4       0.51 LSB    0.54 LSB
================================================  ==========  ==========

Without the resistor the booster noise reaches ICELL as vn gm A, as
predicted. With it the ICELL noise is close to vn/R over the band. The
input pair then dominates, and flicker noise supplies about 60 % of its
power over the band, so the pair was enlarged to 128 um2 and the loads to
L = 4. Note that the
noise of the VWE reference reaches ICELL in the same way, so VWE must be
quieter than about 40 nV/rtHz.

The resistor has two costs. WE sits 10.3 mV above VWE at 2 uA and 1.2 mV
at 0.25 uA (rgc_op, tt). The input also hands a change of cell current to
ICELL with a time constant near R C_CELL, which is 0.5 ms at 100 nF and
0.5 s at 100 uF, against C_CELL/(gm A) without it.

7 Precharge
-----------

XMP has an on-resistance R_pre of about 150 Ohm at slow_cold (.op with
10 mV across the switch, schematic). It carries about 1.4 mA from an empty
cell at slow_cold, so the charge starts current-limited and takes about
five of the time constants below before the RC settling begins. RST_N must
stay low for

    t_low >= 14 (R_pre + R_VWE) C_CELL,   R_pre = 160 Ohm

to bring WE within 1 mV of VWE. With R_VWE = 100 Ohm this is 364 us at
100 nF and 0.364 s at 100 uF. The startup bench uses exactly this time.
The sequencer raises WE_PRE while RST_N is low with TEST high, so a
precharge holds TEST high for the whole of t_low.

Just after release WE is still at VWE and ICELL carries only the part of
the cell current that did not flow through the switch. ICELL then reaches
the cell current with the R C_CELL time constant of section 6, so the
first conversions after a reset with a large cell read low.

8 Design Notes
--------------

* Noise. With the sense resistor shorted, rgc_noise reads 63 LSB at 100 nF
  and 209 LSB at 100 uF, because the booster noise is multiplied by gm A
  while C_CELL holds WE. The 5 kOhm resistor brought it to 0.67 and
  0.75 LSB, and a larger input pair to 0.4 to 0.7 LSB over the corners.
* Startup bench. The VWE error 10 us after release read 1.5 mV and VWE
  drew a constant 2.5 uA with the switch off. Trapezoidal integration
  rang on the stiff VWE node, so the bench uses gear integration.
* Supply of the benches. rgc_op, rgc_ac, rgc_noise and startup set
  ``.param vdd=1.8`` themselves, which replaced the corner's supply, so
  every figure of theirs at slow_cold was taken at 1.8 V. They now take the
  corner's vdd.
* Precharge leakage. The first switch was a pfet_01v8_lvt of W/L 114 with
  its gate at VDDA when open. At ff, 1.62 V and 125 C that gate sits only
  0.32 V above the source at VWE, the lvt device is near its threshold, and
  it passed 2.1 to 2.5 nA across the I x 5.1 kOhm between WE and VWE, a
  gain error of -0.12 %. A pfet_01v8 of W/L 333 passes 0.2 nA there.
* Precharge time. At 1.62 V and -40 C the standard-threshold switch first
  charges the cell in saturation, and a low time of 9 (R_pre + R_VWE) C_CELL
  left WE 2.5 mV short of VWE. The factor is 14.

9 Open Items
------------

* WE at the pin misses the 1 mV target of the architecture (10.3 mV at
  2 uA, 1.2 mV at 0.25 uA), because of the sense resistor. SENSE is held
  within 0.09 mV at every corner.
* The input offset under mismatch has not been simulated. The input pair
  alone gives about 0.4 mV of sigma from the kit's 3.36 mV um.
* The step response to a cell-current change and the settling after reset
  at 100 uF have not been run on a bench.
