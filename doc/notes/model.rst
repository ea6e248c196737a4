=================
Real-Number Model
=================

1 Design
========

model/dualslope_model.sv is the analog macro in real numbers. It is driven
by the sequencer rtl/dualslope_seq.sv exactly as the transistor macro is,
and it runs in Icarus. Voltages are taken from VOUT's reset level. Between
two events (a CLK edge or a switch action) every current into SUM is
constant, so the model advances its state in closed form and takes no time
step of its own.

The current into SUM is

    I_SUM = INT x (IN_GAIN x I_WE + IN_OFFSET) + TST x I_TEST
            - REF x MIRROR_RATIO x I_REF + I_LEAK + G_LEAK x VOUT

where INT, TST and REF are the steering switches as they act, each
T_SWITCH_ON after the CLK edge that closes it and T_SWITCH_OFF after the
edge that opens it. WE_PRE takes the cell current away from ICELL. The
ideal output falls at I_SUM / C_EFF, with C_EFF = C_INT (1 + 1 / A_OTA)
because SUM moves by VOUT / A_OTA. VOUT trails the ideal output through one
pole, TAU = 1 / (2 pi GBW_OTA), so over an interval dt at slope s

    IDEAL(t + dt) = IDEAL(t) + s dt
    VOUT(t + dt)  = IDEAL(t + dt) - s TAU + (VOUT(t) - IDEAL(t) + s TAU) exp(-dt / TAU)

While RST_INT is closed both are zero. As it opens, the comparator stores
the trip point VOUT + V_OS_CMP, and Q_RESET lands on C_INT. On each falling
CLK edge while REF_EN is high, the latch decides on VOUT as the
preamplifier passes it on, T_LAG_CMP late:

    SEEN = VOUT - T_LAG_CMP x dVOUT/dt

It decides 1 when SEEN is more than V_OD_CMP above the trip point and 0
when it is more than V_OD_CMP below it. Between the two it does not finish
within the half period, and CMP keeps its last decision. CMP follows the
edge by T_CMP.

2 Parameters
============

Each parameter comes from a block deck that the model bench runs at the
corner it is given, through the corner's models and the cells' netlists
(the extracted waffle core in the converter's configuration). None is
typed in. The table below gives the source of each.

=============  =====  ============================================================
Parameter      Unit   Source
=============  =====  ============================================================
C_INT          F      model_timing: AC current of the capacitor array at 1 MHz
A_OTA          V/V    ota_ac: least DC loop gain over the output levels
GBW_OTA        Hz     ota_ac: least unity-gain frequency of the integrator loop
MIRROR_RATIO   1      mirror_op: IREF2 / IREF of the core at its operating point
IN_GAIN        1      model_input: slope of ICELL at SUM against the cell current
IN_OFFSET      A      model_input: ICELL at zero cell current, from the same line
T_SWITCH_ON    s      model_timing: CLK edge to half the current at SUM, kit flop
                      and driver, mean of INT_EN and REF_EN closing
T_SWITCH_OFF   s      model_timing: the same for opening
Q_RESET        C      switches_tran: step of VOUT - SUM as RST_INT opens, times C_INT
I_LEAK         A      switches_tran: current into SUM, all dumped, VOUT at reset
G_LEAK         S      switches_leak: the same with the full-scale swing, less
                      I_LEAK, over the swing
V_OS_CMP       V      comparator_tran: mean of the two trip points
V_OD_CMP       V      comparator_tran: half their difference
T_LAG_CMP      s      model_timing: INP ramping at the DEINT slope through its
                      stored level, to the latch input crossing zero
T_CMP          s      comparator_tran: longest delay from CLK to CMP
=============  =====  ============================================================

The bench feeds the model the currents that the conversion benches'
sources give: the cell current, and IREF of 1 uA plus its 2 GOhm source's
share at the pin voltage that mirror_op reads.

The transistor codes that the model is held against come from the zero
deck's converter (the whole macro, its kit flops and the sequencer through
d_cosim), run once at each of 0.25, 1 and 1.75 uA and side by side. conv
holds three converters in one run and costs about twice the CPU time of
the three single runs, because every converter's events set the time
step of all three.

3 Linearity
===========

The model bench sweeps the cell current from 0 to 2.2 uA in steps of a
quarter LSB with START held high, one conversion a step. Each code
transition found in the sweep is then halved four times within its step,
so it is known to 1/64 LSB. DNL and INL use the endpoint line through the
transitions into codes 1 and 255: the LSB is their distance over 254, DNL
of code k is the width from transition k to k + 1 in that LSB less one,
and INL is each transition's distance from the line. A code that the sweep
never reaches is missing and reads DNL -1.

4 Parameters and Results at the Corners
=======================================

The table below gives the parameters that the model bench took at each
corner, its DNL and INL, its codes at 0.25, 1 and 1.75 uA and the codes of
the three transistor conversions made in the same bench, from the
sign-off run ``signoff run signoff/dualslope.toml`` at commit 7086cac
(the waffle core extracted, every other block a schematic).

=================  ==========  ==========  ==========  =============  ================
Parameter          tt          slow_cold   fast_hot    fast_hot_1v62  fast_hot_rc_high
=================  ==========  ==========  ==========  =============  ================
C_INT (pF)         27.97       31.39       24.74       24.74          31.39
A_OTA (dB)         84.1        86.0        79.9        78.2           83.1
GBW_OTA (MHz)      98.9        114.3       83.7        81.8           77.8
MIRROR_RATIO       2.00159     2.00143     2.00255     2.00268        2.00259
IN_GAIN            1.00000     1.00000     0.99996     0.99990        0.99994
IN_OFFSET (pA)     0.30        -0.06       6.75        9.88           7.60
T_SWITCH_ON (ns)   0.84        1.42        0.71        0.94           0.71
T_SWITCH_OFF (ns)  0.42        0.82        0.30        0.51           0.30
Q_RESET (fC)       -0.041      0.011       -0.151      -0.201         -0.121
I_LEAK (pA)        -1.00       -1.00       -24.03      -22.74         -23.99
G_LEAK (pS)        7.64e-05    0.00025     0.162       104            0.134
V_OS_CMP (uV)      -0.20       -0.28       -25.26      -0.36          -0.41
V_OD_CMP (uV)      24.1        27.0        48.7        23.6           23.8
T_LAG_CMP (ns)     -0.60       -0.23       0.44        0.85           0.77
T_CMP (ns)         1.27        2.26        1.09        1.03           1.04
DNL (LSB)          0.032       0.032       0.014       0.017          0.017
INL (LSB)          0.037       0.040       0.012       0.029          0.025
Codes              32/128/224  32/128/224  32/128/224  32/128/224     32/128/224
Transistor codes   32/128/224  32/128/224  32/128/224  32/128/224     32/128/224
=================  ==========  ==========  ==========  =============  ================

The model meets DNL and INL with a wide margin at every corner, because
nothing in it bends the transfer but the leakage conductance, and that is
104 pS at worst (fast_hot_1v62, from the open switches at the full-scale
swing). The largest DNL, 0.032 LSB, is two steps of the 1/64 LSB to which
each transition is known. The codes equal the transistor codes at every
corner. conv, whose three converters share one run, reads 225 at 1.75 uA
at fast_hot and fast_hot_rc_high, the held-node residue of design review
F14, and the model bench's single runs read 224 there. The model is also
held against the transfer run at twelve currents (Transistor Runs Outside
CI, section 6): all 48 codes agree within one.

5 Planted Fault
===============

tests/faults/reset_well_to_vout.patch ties the well of the integrator's
reset switch to VOUT instead of VCM. The SUM-side junction is then forward
biased by VOUT's swing below SUM. At tt and slow_cold that costs nothing
that the model sees, but at 125 C the leakage grows to microamperes at
full scale. In the sign-off run named in section 4, the fault's rerun of
the model bench read DNL -1 with 43 codes never reached below 2.2 uA and
INL 6.8 LSB at fast_hot and fast_hot_1v62, and DNL 0.032 and 0.033 LSB at
slow_cold and tt, so the dnl row caught it. The model's codes then fell 5,
25 and 39 below the transistor codes at 0.25, 1 and 1.75 uA: its leakage
is a conductance drawn through two points of an exponential junction
current, which it overstates at mid swing.

6 Failures Met
==============

6.1 A project path with capitals
   The model bench wrote the sequencer's image into its conversion decks
   as an absolute path, sim_args=["$ROOT/build/dualslope_seq.vvp"] with
   $ROOT set. ngspice lowercases a .model line, so from a clone under a
   folder with capitals (mktemp -d gives one) Icarus could not open the
   image, no conversion finished and the dnl, inl and model_agree rows
   had no value at any corner; from an all-lowercase path the bench ran.
   The bench now copies each d_cosim image into the run's folder under a
   lowercase name and names it there relatively, as signoff does for its
   own decks. tests/test_model_measure.py runs a d_cosim probe from a
   folder with capitals.
