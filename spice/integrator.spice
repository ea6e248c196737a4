* ============================================================================
* integrator.spice   integrator, ota around the 28 pF MIM array
* ============================================================================

.subckt integrator SUM VOUT VCM VBN VDDA VSS
XOTA   VCM SUM VOUT VBN VDDA VSS ota
XARRAY SUM VOUT VSS integrator_array
.ends integrator

* ----------------------------------------------------------------------------
* C_INT array
* ----------------------------------------------------------------------------
* Kept apart from the amplifier so that the loop-gain bench can open the loop
* between the array and the OTA input.

.subckt integrator_array SUM VOUT VSS

* 16 units of 29.4 x 29.4 um, 1.75 pF each with fringe, 28.0 pF in all.
* Bottom plate (c1) on VOUT, so its substrate parasitic loads the driven node.
XC00 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC01 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC02 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC03 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC10 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC11 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC12 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC13 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC20 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC21 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC22 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC23 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC30 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC31 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC32 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4
XC33 SUM VOUT sky130_fd_pr__cap_mim_m3_1 W=29.4 L=29.4

* ----------------------------------------------------------------------------
* Wire and plate estimates
* ----------------------------------------------------------------------------
* Not extracted. SUM runs about 150 um of met2 from the switches to the array
* and VOUT about 250 um to the array and the comparator.
CSUMW  SUM  VSS 30f
CVOUTW VOUT VSS 50f
* met3 bottom plate over field: 13,830 um2 at 12.4 aF/um2 and 1,880 um of
* edge at 41 aF/um
CVOUTB VOUT VSS 250f
.ends integrator_array
