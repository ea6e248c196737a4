* ============================================================================
* ota.spice   two-stage Miller OTA of the integrator
* ============================================================================

.subckt ota INP INN OUT VBN VDDA VSS

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* input pair, gm/ID near 19 at 4 uA each for GBW per uA
XM1 X    INP  TAIL VSS  sky130_fd_pr__nfet_01v8     W=8  L=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 D2   INN  TAIL VSS  sky130_fd_pr__nfet_01v8     W=8  L=1 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load; L = 2 for first-stage gain, W kept small for the mirror pole
XM3 X    D2   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6  L=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 D2   D2   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6  L=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail, 8.3 uA from VBN
XM7 TAIL VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     W=5  L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* driver; W sets its VSG equal to that of XM4 at 30 uA, for low offset
XM5 OUT  X    VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58

* sink, 30 uA from VBN
XM6 OUT  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8     W=18 L=2 nf=1
+ ad=5.22 as=5.22 pd=36.58 ps=36.58

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------

* Rz near 13 kOhm, about three times 1/gm of XM5. The left-half-plane zero
* sits under the output pole and holds 60 degrees at fast_hot.
XRZ X    NZ   VSS  sky130_fd_pr__res_high_po W=0.35 L=14
* Cc 0.43 pF
XCC NZ   OUT  sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5
.ends ota
