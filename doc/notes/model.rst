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

The bench feeds the model the currents that conv's sources give: the cell
current, and IREF of 1 uA plus its 2 GOhm source's share at the pin voltage
that mirror_op reads.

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
