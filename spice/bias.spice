* ============================================================================
* bias.spice   bias voltages from the 10 uA IBIAS pin
* ============================================================================
* VBN is the gate of an nfet_01v8 at L = 2 carrying 10 uA over W = 6, so every
* block mirrors 1.67 uA for each um of nfet_01v8 width at L = 2.
* VCASN is one replica of the waffle cascode, at the cascode's current
* density, stacked on about 0.17 V of res_high_po.

.subckt bias IBIAS VBN VCASN VDDA VSS

* reference diode
* gm/ID 12 at 10 uA; L = 2 for matching and output resistance
XMN0 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* gate filter: carries no DC, isolates VBN from kicks at the IBIAS pin
XRF IBIAS VBN VSS sky130_fd_pr__res_high_po W=0.35 L=3.5
XMNF VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet turn-around, 5 uA
XMN1 PD VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* lvt keeps the diode's VSG near 0.7 V at slow_cold and 1.62 V
XMP1 PD PD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VCASN PD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode replica and drop
* 5 uA over W = 20 L = 1: the density of the waffle cascodes (1 uA over W = 4)
XMNC VCASN VCASN VR VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
* 33 kOhm (103 squares of about 320 Ohm) at 5 uA sets the mirror drains near
* 0.16 V at tt. At ff, 125 C with high R the waffle's VGS falls to 0.31 V
* while this drop rises: L = 42 left the input cascode 64 mV of VDS there and
* a ratio error of 0.20 %; L = 36 keeps 93 mV, and the worst ratio error over
* the corners and crossings is 0.13 % (mirror_op, doc/crossings.rst)
XRS VR VSS VSS sky130_fd_pr__res_high_po W=0.35 L=36
.ends bias
