Current-Input Dual-Slope ADC for SKY130
=======================================

1 Description
-------------

The converter digitises the working-electrode current of an
electrochemical gas-detector cell into 8 bits. The cell current is
integrated on a 28 pF MIM capacitor for 256 clock periods and is then
removed by a 2 uA reference until the comparator trips. The number of
periods that this takes is the code, 128 x ICELL / 1 uA. The capacitor and
the clock period cancel, so the gain rests on the 2:1 ratio of a waffle
nfet mirror that makes the 2 uA reference from a 1 uA bench current. A test
mode integrates a second 1 uA bench current for 512 periods and removes it
against the same reference, so that a production tester can read the
mirror ratio from the part.

The features are listed below:

* 8-bit code for 0 to 2 uA into the WE pin, 7.8125 nA a code.
* One conversion in 520 periods of a 40 MHz clock (76.9 kS/s), whatever the
  code.
* Working electrode held near the VWE pin by a regulated-cascode input, for
  a cell capacitance of 100 nF to 100 uF.
* Gain set by a waffle mirror whose D1 and D2 drain islands each have a gate
  ring of their own in one shared source.
* Test mode that reads the mirror ratio as 512 / count.
* 1.62 to 1.98 V and -40 to 125 C, 142.8 uA from VDDA at the typical corner.
* Sequencer in SystemVerilog with a data-ready strobe and an overrange flag.

The block diagram is shown below.

::

                  VWE                VCM (1.0 V)
                   |                  |       +---- C_INT 28 pF MIM ----+
 cell --> WE --[ rgc ]-- ICELL --+    |       |                         |
 (I, C_CELL)                     |  [ switches ]-- SUM --[ ota ]--+-----+-- VOUT
 IREF 1 uA -->[ waffle_core ]-- IREF2 --+  |       VCM --(+)      |
 ITEST 1 uA ------------------------------+                       |
 IBIAS 10 uA -->[ bias ]-- VBN, VCASN                             |
 CLK --+-------------------------------------------[ comparator ]-+-- VCM
       |                                                 | CMP
       +--> [ dualslope_seq ] <--------------------------+
              INT_EN TST_EN REF_EN RST_INT WE_PRE --> switches, rgc
              DOUT[8:0] DONE OVR

The blocks are listed below.

=============  ==============================================================
Block          Function
=============  ==============================================================
rgc            holds WE near VWE, passes the cell current to ICELL and closes
               the precharge switch from VWE to WE while WE_PRE is high
waffle_core    nfet waffle mirror, 1 uA from IREF into D1, 2 uA out of IREF2
switches       steers ICELL, ITEST and IREF2 to SUM or to the VCM dump, and
               resets C_INT through RST_INT
ota            folded-cascode integrator OTA with a Miller output stage
comparator     auto-zeroed two-stage preamplifier, clocked latch, SR output
bias           VBN and VCASN from the 10 uA IBIAS
dualslope_seq  conversion and test-mode sequencer (SystemVerilog)
=============  ==============================================================

2 Pins
------

The pins of the analog macro and the sequencer are listed below. Every
input is fed through a real source impedance.

==================  ==========  ===========  =================================================
Pin                 Type        Nominal      Function
==================  ==========  ===========  =================================================
VDDA                supply      1.8 V        analog supply, 1.62 to 1.98 V
VDDD                supply      1.8 V        sequencer and logic interface, equal to VDDA in every run
VSS                 ground      0 V
WE                  current in  0 to 2 uA    working electrode, held at VWE plus I x 5.1 kOhm at tt (I x 4.7 to 6.3 kOhm over the five corners)
VWE                 bias in     1.30 V       working-electrode potential, precharge source
VCM                 bias in     1.00 V       integrator reference, comparator threshold, dump
IREF                current in  1 uA         reference into D1 of the mirror
ITEST               current in  1 uA         second reference, integrated in test mode only
IBIAS               current in  10 uA        bias of every amplifier
CLK                 clock in    40 MHz       50 % duty, 0.5 ns edges
RST_N               logic in    VDDD levels  asynchronous reset, active low
TEST                logic in    VDDD levels  test mode, and with RST_N low the precharge
START               logic in    VDDD levels  held high, converts continuously
DOUT[8:0]           logic out   VDDD levels  code 0 to 255, or test count 0 to 510
DONE                logic out   VDDD levels  one-period strobe as DOUT changes
OVR                 logic out   VDDD levels  overrange of the last conversion
==================  ==========  ===========  =================================================

The precharge switch is driven by WE_PRE, which the sequencer forms as
RST_N low AND TEST high. The switch therefore closes only while RST_N is
held low with TEST high, so a plain logic reset never moves a charged cell.
A precharge needs TEST high through the whole RST_N low time of section 6.

IREF and ITEST must come from identical sources of 1 GOhm or more, because
their pins sit about 0.5 V apart (IREF near 0.45 V, ITEST near 1.0 V) and a
source of lower impedance would deliver a different current into each. The
bench currents are not part of the VDDA current in section 3.

3 Electrical Characteristics
----------------------------

The figures below were made on five corners, listed in the next table. The
first four are the specification's locked corners, and fast_hot_rc_high is
the project's own.

================  =======  ========  ===============  ==============
Corner            Process  VDDA (V)  Temperature (C)  R and C
================  =======  ========  ===============  ==============
tt                tt       1.8       27               nominal
slow_cold         ss       1.62      -40              high
fast_hot          ff       1.98      125              low
fast_hot_1v62     ff       1.62      125              low
fast_hot_rc_high  ff       1.98      125              high
================  =======  ========  ===============  ==============

Each figure names the run that made it, from the list below.

=============  ==================================================================
Run            Command
=============  ==================================================================
sign-off       ``signoff run signoff/dualslope.toml`` at commit 7086cac
core sign-off  ``signoff run signoff/waffle_core.toml`` at commit f16016f
offset run     ``make offset-mc`` at commit f16016f (30 fixed seeds at tt)
=============  ==================================================================

In the sign-off run the waffle core is its extracted layout (Magic, from
the drawn GDS) and every other block is a schematic netlist with estimated
wire loads and nominal devices, unless the row says otherwise. "Schematic
with extracted core" marks the benches that hold the mirror. Where a row
holds at every corner, the figure gives tt first and then the range over
all five in parentheses. Rows marked "own" are the project's checks of the
design review (Design Review Findings), beside the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 34 14 20 10 10 12

   * - Parameter
     - Limit
     - Figure
     - Corners
     - Run
     - Netlist
   * - Code at 0.25 uA
     - 32 +-1
     - 32
     - tt
     - sign-off
     - schematic with extracted core
   * - Code at 1 uA
     - 128 +-1
     - 128
     - tt
     - sign-off
     - schematic with extracted core
   * - Code at 1.75 uA
     - 224 +-1
     - 224
     - tt
     - sign-off
     - schematic with extracted core
   * - Code at 0.25 uA
     - 32 +-3
     - 32 at every corner
     - all five
     - sign-off
     - schematic with extracted core
   * - Code at 1 uA
     - 128 +-3
     - 128 at every corner
     - all five
     - sign-off
     - schematic with extracted core
   * - Code at 1.75 uA
     - 224 +-3
     - 224, and 225 at fast_hot and fast_hot_rc_high
     - all five
     - sign-off
     - schematic with extracted core
   * - Code and OVR at 0 uA (own, F5)
     - 0 and 0
     - 0 and 0 at every corner
     - all five
     - sign-off
     - schematic with extracted core
   * - Fractional count at 1 uA (own, R3)
     - 127.65 to 128.35
     - 127.81 (127.69 to 127.90)
     - all five
     - sign-off
     - schematic with extracted core
   * - Gain error, nominal devices (% FS)
     - +-1
     - -0.15 (-0.22 to -0.11)
     - all five
     - sign-off
     - schematic with extracted core
   * - VDDA current over conversions (uA)
     - 200 max
     - 142.8
     - tt
     - sign-off
     - schematic with extracted core
   * - Test-mode ratio error against the DC ratio (%)
     - +-1
     - -0.078
     - tt
     - sign-off
     - schematic with extracted core
   * - Test-mode ratio error, 4 mismatch samples (%) (own)
     - +-1
     - -0.52 to -0.09
     - tt
     - sign-off
     - schematic with extracted core
   * - IREF and ITEST bench sources alike (%) (own, R6)
     - +-0.05
     - -0.028
     - tt
     - sign-off
     - schematic with extracted core
   * - Mirror ratio error, sigma over 30 seeds (%)
     - 0.6 max
     - 0.339
     - tt
     - sign-off
     - schematic with extracted core
   * - Systematic mirror ratio error (%) (own)
     - +-0.3
     - 0.080 (0.071 to 0.134)
     - all five
     - sign-off
     - schematic with extracted core
   * - Waffle over common-centroid worst-angle error at 1 mV/um (stretch)
     - 0.5 max
     - 0.230
     - tt
     - sign-off
     - schematic, gradient model
   * - DRC errors of the drawn core, Magic and KLayout
     - 0
     - 0
     - layout
     - core sign-off
     - extracted layout
   * - LVS of the drawn core, Magic and netgen
     - match
     - match
     - layout
     - core sign-off
     - extracted layout
   * - Lag at the first DEINT decision (periods) (own, F5)
     - 0.2 max
     - 0.107 (0.107 to 0.156)
     - all five
     - sign-off
     - schematic with extracted core
   * - OTA loop phase margin (deg)
     - 60 min
     - 70.7 (62.7 to 79.2)
     - all five
     - sign-off
     - schematic
   * - OTA headroom, least VDS - VDSAT (mV) (own, R4)
     - 50 min
     - 108.9 (90.7 to 163.3)
     - all five
     - sign-off
     - schematic
   * - Input loop phase margin, 2 uA, 100 nF (deg)
     - 60 min
     - 77.1 (75.6 to 79.2)
     - all five
     - sign-off
     - schematic
   * - Booster output from either rail at 2 uA (V) (own, R1)
     - 0.15 min
     - 0.67 (0.50 to 0.89)
     - all five
     - sign-off
     - schematic
   * - WE error at release from 0 V, 100 nF (mV) (own, C3)
     - 1 max
     - 0.078 (0.065 to 0.078)
     - all five
     - sign-off
     - schematic
   * - WE error at release from 0 V, 100 uF (mV) (own, C3)
     - 1 max
     - 0.050 (0.037 to 0.050)
     - all five
     - sign-off
     - schematic
   * - Cell current noise over 6.4 us, 100 nF (LSB rms) (own, C1)
     - 1 max
     - 0.51 (0.41 to 0.65)
     - all five
     - sign-off
     - schematic, .noise estimate
   * - Cell current noise over 6.4 us, 100 uF (LSB rms) (own, C1)
     - 1 max
     - 0.54 (0.44 to 0.68)
     - all five
     - sign-off
     - schematic, .noise estimate
   * - Reset time constant through RST_INT (ns) (own, R2)
     - 25 max
     - 9.7 (8.1 to 13.2)
     - all five
     - sign-off
     - schematic
   * - Drop across the ICELL steering switch at 2 uA (mV) (own, R2)
     - 20 max
     - 4.9 (4.6 to 5.8)
     - all five
     - sign-off
     - schematic
   * - Leakage of the open switches into SUM (nA) (own, R7)
     - 0.1 max
     - 0.001 (0.001 to 0.024)
     - all five
     - sign-off
     - schematic
   * - Leakage into SUM, full scale across the reset switch (nA) (own, R7)
     - 0.1 max
     - 0.001 (0.001 to 0.076)
     - all five
     - sign-off
     - schematic
   * - Comparator resolves 0.2 mV of either sign after large steps (own)
     - yes
     - yes at every corner
     - all five
     - sign-off
     - schematic
   * - Comparator decision delay (ns) (own, R3)
     - 10 max
     - 1.27 (1.03 to 2.26)
     - all five
     - sign-off
     - schematic
   * - Comparator trip drift after a 1024-period full-scale hold (LSB) (own, F1)
     - +-0.1
     - -0.045 (-0.058 to -0.038)
     - all five
     - sign-off
     - schematic
   * - Offset at charge balance, sigma over 30 seeds (LSB) (own, C2)
     - 0.15 max
     - 0.57, not met
     - tt
     - offset run
     - schematic, 30 seeds
   * - DNL (LSB)
     - 0.5 max
     - 0.032 (0.014 to 0.032)
     - all five
     - sign-off
     - model
   * - INL (LSB)
     - 1 max
     - 0.038 (0.012 to 0.040)
     - all five
     - sign-off
     - model
   * - Model code less transistor code at 0.25 uA (LSB)
     - +-1
     - 0 at every corner
     - all five
     - sign-off
     - model, and schematic with extracted core
   * - Model code less transistor code at 1 uA (LSB)
     - +-1
     - 0 at every corner
     - all five
     - sign-off
     - model, and schematic with extracted core
   * - Model code less transistor code at 1.75 uA (LSB)
     - +-1
     - 0 at every corner
     - all five
     - sign-off
     - model, and schematic with extracted core
   * - Failed checks of the self-checking sequencer bench
     - 0
     - 0
     - none (RTL)
     - sign-off
     - RTL and model
   * - Sequencer outputs unknown after reset in Icarus
     - 0
     - 0
     - none (RTL)
     - sign-off
     - RTL
   * - Routing violations of the sequencer in the stock flow
     - 0
     - 0
     - slow and fast
     - sign-off
     - routed layout, sky130hd
   * - Worst slack at the slow corner, 5 % derate, 40 MHz (ns)
     - 0 min
     - 0.274
     - ss, 1.60 V, -40 C
     - sign-off
     - routed layout, OpenRCX
   * - Worst slack at the fast corner, 5 % derate, 40 MHz (ns)
     - 0 min
     - 0.102
     - ff, 1.95 V, -40 C
     - sign-off
     - routed layout, OpenRCX

The mirror rows (ratio sigma, systematic ratio error and both test-mode
rows) are judged on the extracted core, as the specification asks. Each
island of the core extracts as four devices, one a side, because SKY130's
rule poly.11 forbids a bend of poly over diffusion, so the specification's
words "extracts as one device" cannot hold in this kit (Drawn Waffle Core,
section 1). The 225 at 1.75 uA is a residue of the simulator's charge
error on the comparator's held nodes, which section 8 describes.

4 Timing
--------

4.1 Conversion
~~~~~~~~~~~~~~

A conversion runs through the phases below, counted in periods of CLK.

=========  ===================  ===================================================
Phase      Periods              Steering
=========  ===================  ===================================================
RESET      4, or 32 (long)      RST_INT closes C_INT, every current to the VCM dump
INTEGRATE  256                  ICELL to SUM
DEINT      258                  IREF2 to SUM until CMP, then to the dump
DONE       2                    DOUT and OVR updated, DONE strobe
=========  ===================  ===================================================

A conversion takes exactly 520 periods (13 us, 76.9 kS/s) whatever the
code, because DEINT runs its full 258 periods after the comparator has
tripped. The long reset of 32 periods takes the place of the short one
after OVR, after RST_N, after a conversion that found START low, and when
the mode changes, so the first conversion after any of these takes 548
periods. RST_INT stays closed while the sequencer is idle.

The comparator decides on the falling edge of CLK, and one flop of the
sequencer takes CMP on the next rising edge, so that every register sees a
late decision on the same edge. The code is the number of falling edges of
DEINT before the first decision of 1, and REF_EN falls one period after
that decision is taken in. A decision taken before REF_EN has acted is
ignored, and the count cannot fall below zero, so a zero or slightly
negative net input reads 0 and never overrange. The decision lags charge
balance by the delay of the integrator, the comparator and the drivers.
This delay must stay within 0.35 period, so that every ideal current lands
inside its own code, and the fractional-count row of section 3 holds it.

DOUT and OVR change together on the rising CLK edge that raises DONE, and
hold until the next conversion's DONE. DONE is high for one period. A count
that reaches 256, or a DEINT in which the comparator never trips, sets OVR
and saturates DOUT at 255. RST_N clears DOUT, DONE and OVR at once, and its
release passes through two flops of CLK. START and TEST are also
synchronised by two flops. START is read at the end of each conversion and
when the sequencer is idle, so a conversion that has begun always completes.
With START held high the conversions follow each other without a gap.

4.2 Test Mode
~~~~~~~~~~~~~

The sequencer takes the mode from TEST when each conversion begins. A test
conversion runs through the phases below.

=========  ===================  ===================================================
Phase      Periods              Steering
=========  ===================  ===================================================
RESET      4, or 32 (long)      RST_INT closes C_INT, every current to the VCM dump
INTEGRATE  512                  ITEST to SUM
DEINT      512                  IREF2 to SUM until CMP, then to the dump
DONE       2                    DOUT and OVR updated, DONE strobe
=========  ===================  ===================================================

A test conversion takes 1030 periods, or 1058 with the long reset that a
change of mode brings. The count is nominally 256 and reads on DOUT[8:0]
from 0 to 510, so a ratio error of up to 50 % still reads. A DEINT in which
the comparator never trips sets OVR with DOUT at 511. Because TEST also
forms WE_PRE with RST_N, TEST should be low by the time RST_N rises after a
precharge, unless the first conversion is meant to be a test conversion.

5 Reading the Mirror Ratio
--------------------------

In test mode the converter integrates ITEST for 512 periods and removes the
charge with IREF2, the mirror's output for IREF. With ITEST equal to IREF
the count is 512 / ratio, so a tester reads the ratio as

    ratio = 512 / count

At the nominal count of 256 one count is about 0.39 % of the ratio, and the
rounding of the count to an integer limits a single reading to about
+-0.2 %. Any difference between ITEST and IREF enters the reading one for
one. The two bench sources must therefore be identical and of 1 GOhm or
more, as section 2 gives. The testbench feeds both from identical 2 GOhm
sources, which differ at the pins by -0.028 % (R6 row of section 3).

The test-mode figures of the sign-off run at tt are listed below, with
nominal devices and with the four mismatch samples of the
testmode_mm bench. "Fractional count" is the count read from the time at
which VOUT returns to its reset level, and "DC ratio" is the mirror's own
ratio at the operating point of the same netlist.

=====================  ========  =====  ================  ==============
Sample                 DC ratio  Count  Fractional count  Ratio error (%)
=====================  ========  =====  ================  ==============
nominal devices        2.00157   256    255.722           -0.078
mismatch sample 1      2.00288   256    255.546           -0.144
mismatch sample 2      1.99583   257    256.423           -0.181
mismatch sample 3      2.00273   257    255.544           -0.525
mismatch sample 4      2.00180   256    255.716           -0.090
=====================  ========  =====  ================  ==============

Three things limit the reading. The first is the rounding of the count
above. The second is the comparator's offset left after the auto-zero,
0.57 LSB sigma at charge balance in the offset run. It shows in the
table above, where the counts of the mismatch samples trail their
fractional counts by 0.28 to 1.46 count, against 0.28 with nominal
devices (Transistor Runs Outside CI, section 7). The third is any
difference between ITEST and IREF, which the tester must hold well below
0.39 %. Read from the fractional count, the ratio agrees with the DC ratio
within 0.044 % in every sample above, so the integration itself adds
little to the reading.

6 Cell Conditions
-----------------

The conditions that the cell and its reference must meet are listed below.
R_pre is the precharge switch's on-resistance at its worst (160 Ohm, at
slow_cold) and R_VWE is the source resistance of the VWE reference.

==========================================  =========================================
Condition                                   Value
==========================================  =========================================
Cell capacitance C_CELL                     100 nF to 100 uF
WE above VWE at cell current I              I x 5.1 kOhm at tt (I x 4.7 to 6.3 kOhm over the five corners); 10.3 mV at 2 uA (9.5 to 12.7 mV)
Input time constant after a current step    about 5 kOhm x C_CELL (0.5 ms at 100 nF)
RST_N low, with TEST high, for a precharge  t_low >= 14 (R_pre + R_VWE) C_CELL
Noise of the VWE reference                  under about 40 nV/rtHz
==========================================  =========================================

The input holds the node behind a 5 kOhm res_high_po (SENSE) at VWE, not
the pin itself, so WE sits I x 5.1 kOhm above VWE at tt and I x 4.7 to
6.3 kOhm over the five corners, as the resistor moves with process and
temperature (schematic, rgc_op at 2 uA in the whole sign-off run at commit
6e30a0d, whose netlists and benches are those of the sign-off run). The
resistor keeps the booster's noise out of ICELL with a large cell
(Regulated-Cascode Input, section 6). SENSE stays within 0.09 mV of VWE at
every corner.

The input hands a change of cell current to ICELL with a time constant near
5 kOhm x C_CELL, 0.5 ms at 100 nF and 0.5 s at 100 uF. A conversion right
after a current step therefore reads the old current, and the code follows
a step only over several of these time constants. Every conversion bench
starts from its own operating point at a constant current for this reason,
and no bench steps the cell current.

A discharged cell is brought to VWE by the precharge switch from VWE to WE.
RST_N must be held low, with TEST high the whole time, for

    t_low >= 14 (R_pre + R_VWE) C_CELL

to bring WE within 1 mV of VWE. With R_VWE = 100 Ohm this is 364 us at
100 nF and 0.364 s at 100 uF. The switch carries about 1.4 mA from an
empty cell at slow_cold, so the charge starts current-limited and the
VWE reference must supply that current. The startup bench releases the
switch after exactly this time and reads WE within 0.08 mV of VWE at every
corner, with 100 nF and with 100 uF (section 3). Just after release ICELL
carries only the part of the cell current that did not flow through the
switch, and reaches the cell current with the input's time constant, so
the first conversions after a precharge of a cell that carries a large
current read low.

7 Plots
-------

The plots below, but for the drawn core, are made by doc/plots.py from
the run folder of ``make plots``, which runs ``signoff sim
benches/runs.toml ota_ac startup conv model_only --corner tt --out
build/plots``. The run was made at commit 7086cac, and its printed figures
equal those of the sign-off at tt.

.. figure:: ota_loop.png
   :width: 90 %

   Loop gain and phase of the integrator OTA with C_INT, the switches and
   the comparator as loads, at VOUT = 1.0 V and tt (ota_ac, schematic).
   The unity-gain frequency is 100.6 MHz and the phase margin 71.1 deg.
   The least margin over the four output levels at tt, 70.7 deg at 1.2 V,
   is the figure of section 3.

.. figure:: startup.png
   :width: 90 %

   WE charged from 0 V through the precharge switch with C_CELL = 100 nF
   and 0.25 uA of cell current, at tt (startup, schematic). The VWE pin
   sags behind its 100 Ohm source while the switch carries the charging
   current. The dashed line marks the release after 364 us, and 10 us
   later WE sits 0.078 mV from VWE.

.. figure:: conversion.png
   :width: 90 %

   One conversion at 1 uA (conv, second converter, tt, schematic with
   extracted core). VOUT falls while ICELL is integrated and rises back
   while REF_EN holds IREF2 on SUM (shaded). The dashed line marks the
   comparator's trip, 128.4 periods after REF_EN rises.

.. figure:: waffle_core.png
   :width: 70 %

   The drawn waffle core, from build/gds/waffle_core.gds as
   layout/waffle_core.py draws it (``make layout-png``, at commit 7086cac).
   The 36 islands, 12 on D1 and 24 on D2 on a 14.4 um pitch, sit in one
   ring of 28 dummy islands,
   with the cascodes in a row below. The core sign-off found no DRC error
   in Magic or KLayout and matched it to the island netlist in netgen.

.. figure:: transfer.png
   :width: 90 %

   The model's transfer curve, DNL and INL at tt, with its parameters from
   the block decks at that corner (model_only, model). DNL and INL use the
   endpoint line through the transitions into codes 1 and 255, and each
   transition is known to 1/64 LSB.

8 Not Covered Yet
-----------------

The items below are open. The pending list of the sign-off
(signoff/pending) names every row, cell and fault that is not met or not
built, with its reason.

* The offset left at charge balance after the auto-zero is 0.57 LSB sigma
  over 30 seeds at tt, against the project's own budget of 0.15 LSB, which
  is no locked limit (c2_offset_sigma). The latch offset stands behind a
  preamplifier gain of only 10 to 13, and a further gain stage with its own
  storage, or a latch trim, is not built.
* At ngspice's default tolerances the comparator's held nodes take a small
  charge error at every latch decision, which delays the trip more the
  longer DEINT runs (Design Review Findings, F14). conv therefore reads
  225 at 1.75 uA at fast_hot and fast_hot_rc_high from fractional counts
  near 223.5. The same deck at reltol 1e-4 read 32, 128 and 224 at
  fast_hot and tt, in two and a half times the CPU time. In the transfer
  run 1.995 uA read 255 with OVR at slow_cold and fast_hot from counts of
  255.11 and 254.78 (Transistor Runs Outside CI, section 6). The
  fractional counts do not carry this residue.
* The model reads the next code from a fractional count of about 0.5, the
  transistors from about 0.32 at tt, so at ten of the 48 currents of the
  transfer run the model reads one code lower (Transistor Runs Outside CI,
  section 6). The cause of the 0.18 period between the two is not traced.
  The model's output does not saturate, so it does not show the recovery
  after an overrange that the long reset is for.
* Only the waffle core is drawn. Every other block is a schematic with
  estimated wire loads, and the sequencer is routed by the stock flow but
  simulated from its RTL.
* The precharge is shown by the startup bench with WE_PRE from a bench
  source. No transistor run drives WE_PRE from the sequencer's RST_N and
  TEST.
* The input's offset under mismatch, its step response to a change of cell
  current and its settling after a precharge at 100 uF have not been
  simulated (Regulated-Cascode Input, section 9).
