* ============================================================================
* comparator.spice   preamplifier, clocked latch and SR output latch
* ============================================================================

.subckt comparator INP INN CLK CMP VBN VDDA VSS

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* tail
* 13 uA from VBN at 1.67 uA per um
XPT  TAIL VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* lvt leaves the tail 0.25 V at slow_cold; gm/ID near 20 at 6.7 uA a side
XP1  DN   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2  DP   INN  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads
* Each diode has a cross-coupled device of 0.6 of its width beside it, so the
* load conductance falls to 0.25 of the diode alone and the gain is near 8.
* The ratio stays below 1 at every corner, so the stage never latches.
XPD1 DN   DN   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD2 DP   DP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=0.5 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XPX1 DN   DP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.8 L=0.5 nf=1
+ ad=0.522 as=0.522 pd=4.18 ps=4.18
XPX2 DP   DN   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.8 L=0.5 nf=1
+ ad=0.522 as=0.522 pd=4.18 ps=4.18

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Resets while CLK is high and regenerates while it is low. LA falls when
* INP is above INN.

* clock inverter
XCKN CLKB CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKP CLKB CLK  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
XLT  TL   CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt for the 0.8 V preamplifier output at slow_cold. Kept small: as NA and
* NB fall, each gate is kicked down in step with its own drain current, which
* works against the input. At W = 2 the kick outgrew a 0.2 mV input at
* fast_hot and the decision came out inverted.
XL1  NA   DP   TL   VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2  NB   DN   TL   VSS  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pairs
XL3  LA   LB   NA   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4  LB   LA   NB   VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5  LA   LB   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6  LB   LA   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* minimum devices; the outputs and the pair drains all start from VDDA
XR1  LA   CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2  LB   CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3  NA   CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4  NB   CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* The latch outputs see inverters, never the set-reset gates directly.
* A NAND input loads its node by an amount that depends on the stored state,
* which gave several mV of offset toward the last decision.

* latch output inverters
XSAN SA   LA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XSAP SA   LA   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN SB   LB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XSBP SB   LB   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR set-reset latch
* SA and SB are both low through CLK high, so CMP holds the last decision
* across the rising edge.
XQN1 Q    SB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XQN2 Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XQP1 QP   SB   VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP2 Q    QB   QP   VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 QB   SA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2 QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 BP   SA   VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 QB   Q    BP   VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
* drives the adc_bridge and about 10 fF of wire
XON  CMP  QB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP  CMP  QB   VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* matching load on Q
XDN  QD   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP  QD   Q    VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator
