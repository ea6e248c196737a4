* ============================================================================
* cc_mirror.spice   common-centroid 1:2 mirror, gradient comparison only
* ============================================================================
* Six units of W = 120 L = 4, each six fingers of W = 20, in two rows of
* three, A B B over B B A, so that
* the gate area (2880 um2), currents and overdrive equal the waffle's. The
* unit positions are listed in benches/gradient.py.

.subckt cc_mirror IREF IREF2 VCASN VSS

* cascodes, as in the waffle core
XC1 IREF VCASN D1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_1 IREF2 VCASN D2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2_2 IREF2 VCASN D2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* units, W/L 30 each like two and a half waffle rings
XA_0 D1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=4 nf=6
+ ad=34.8 as=45.2 pd=98.9 ps=128.5
XB_1 D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=4 nf=6
+ ad=34.8 as=45.2 pd=98.9 ps=128.5
XB_2 D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=4 nf=6
+ ad=34.8 as=45.2 pd=98.9 ps=128.5
XB_3 D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=4 nf=6
+ ad=34.8 as=45.2 pd=98.9 ps=128.5
XB_4 D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=4 nf=6
+ ad=34.8 as=45.2 pd=98.9 ps=128.5
XA_5 D1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=4 nf=6
+ ad=34.8 as=45.2 pd=98.9 ps=128.5
.ends cc_mirror
