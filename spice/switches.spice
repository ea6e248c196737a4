* ============================================================================
* switches.spice   current steering, integrator reset and drivers
* ============================================================================

.subckt switches ICELL ITEST IREF2 SUM VOUT VCM INT_EN TST_EN REF_EN RST_INT
+ VDDA VSS

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
* Wells at VCM, so the SUM-side junctions sit at zero bias and leak nothing.

* ICELL
* 3.2 kOhm at slow_cold, 6 mV at 2 uA
XSI1 ICELL GIS  SUM   VCM  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* dump equal to the SUM side, so the node holds on a change
XSI2 ICELL GID  VCM   VCM  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ITEST
* same devices as ICELL, equal drop in both modes
XST1 ITEST GTS  SUM   VCM  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XST2 ITEST GTD  VCM   VCM  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* IREF2
* The mirror sinks its current, so IREF2 settles below SUM until the nfet
* carries it. At slow_cold the nfet saturates and acts as one more cascode.
* small drain on SUM for low junction leakage
XSR1 SUM   GRS  IREF2 VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2 VCM   GRD  IREF2 VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Integrator reset
* ----------------------------------------------------------------------------

* about 430 Ohm at slow_cold, 12 ns with 28 pF
XRS1 VOUT GRM   SUM   VCM  sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=1
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
* half-size dummy on SUM takes back the SUM half of the channel charge
XRS2 SUM  GRX   SUM   VCM  sky130_fd_pr__pfet_01v8_lvt W=15 L=0.35 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* Each pair is a cross-coupled gate with two inverters of delay in both
* feedback paths. The off-going switch opens only after the on-going gate has
* run through its delay, so the two sides overlap and never both open.
* Gates are minimum length with the pfet twice the nfet, and the series
* devices of each NOR and NAND are doubled. The first inverter of each delay
* is L = 1 to lengthen the overlap.

* ICELL pair, NOR: pfet gates never both high
XIIN INT_ENB INT_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIIP INT_ENB INT_EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XISNA GIS   INT_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XISNB GIS   IDD     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XISPA ISP   INT_EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XISPB GIS   IDD     ISP  VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDNA GID   INT_ENB VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIDNB GID   IDS     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIDPA IDP   INT_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDPB GID   IDS     IDP  VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XIS1N IS1   GIS     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIS1P IS1   GIS     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS2N IDS   IS1     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIS2P IDS   IS1     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XID1N ID1   GID     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XID1P ID1   GID     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XID2N IDD   ID1     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XID2P IDD   ID1     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ITEST pair, NOR
XTIN TST_ENB TST_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTIP TST_ENB TST_EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTSNA GTS   TST_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTSNB GTS   TDD     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTSPA TSP   TST_EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTSPB GTS   TDD     TSP  VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTDNA GTD   TST_ENB VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTDNB GTD   TDS     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTDPA TDP   TST_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTDPB GTD   TDS     TDP  VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XTS1N TS1   GTS     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTS1P TS1   GTS     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS2N TDS   TS1     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTS2P TDS   TS1     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD1N TD1   GTD     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTD1P TD1   GTD     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD2N TDD   TD1     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XTD2P TDD   TD1     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* IREF2 pair, NAND: nfet gates never both low
XRIN REF_ENB REF_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRIP REF_ENB REF_EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNA RSN   REF_ENB VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSNB GRS   RDD     RSN  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSPA GRS   REF_ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSPB GRS   RDD     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDNA RDN   REF_EN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDNB GRD   RDS     RDN  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDPA GRD   REF_EN  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDPB GRD   RDS     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS1N RS1   GRS     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS1P RS1   GRS     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS2N RDS   RS1     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS2P RDS   RS1     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD1N RD1   GRD     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRD1P RD1   GRD     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD2N RDD   RD1     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRD2P RDD   RD1     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, main then dummy
* The dummy driver is half the main one so that both gates see equal edges,
* and it closes the dummy one inverter after the main switch opens.
XRMN GRM   RST_INT VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRMP GRM   RST_INT VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRXN GRX   GRM     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXP GRX   GRM     VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends switches
