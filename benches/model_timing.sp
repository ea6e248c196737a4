model_timing integrating capacitance and switch timing for the model
* ============================================================================
* model_timing.sp   integrating capacitance and switch timing for the model
* ============================================================================

.param tclk = 25n
.include $ROOT/spice/integrator.spice
.include $ROOT/benches/logic_interface.inc

* ----------------------------------------------------------------------------
* Capacitor array
* ----------------------------------------------------------------------------
* An AC volt on one plate with the other held: the current is j w C_INT.

VCAP  plate 0 DC 1.0 AC 1
XCAP  plate plate_b 0 integrator_array
VCAPB plate_b 0 0

* ----------------------------------------------------------------------------
* Steering through a kit flop
* ----------------------------------------------------------------------------
* The enables reach the macro from kit flops on CLK, as in the conversion
* benches. VSUM holds SUM at VCM and reads the current steered into it.
* INT_EN closes at the 4th rising edge and opens at the 8th, REF_EN closes
* at the 12th and opens at the 16th.

VDDA  vdda    0 {vdd}
VDDD  vdd_seq 0 {vddd}
IBIAS vdda ibias 10u
XBIAS ibias vbn vcasn vdda 0 bias
VVCM  vcm 0 1.0
VSUM  sum 0 1.0

ICELL  vdda  icell 2u
RCELL  icell 0     1G
CCELL  icell 0     100f
ITEST  vdda  itest 1u
RTEST  itest 0     1G
CTEST  itest 0     1p
IREF2  iref2 0     2u
RREF2  iref2 0     1G
CREF2  iref2 0     100f

VCLK  clk_src 0 PULSE(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCLK  clk_src clk 50
VDINT int_d 0 PWL(0 0 {3.5*tclk} 0 {3.5*tclk+0.5n} {vddd} {7.5*tclk} {vddd} {7.5*tclk+0.5n} 0)
VDREF ref_d 0 PWL(0 0 {11.5*tclk} 0 {11.5*tclk+0.5n} {vddd} {15.5*tclk} {vddd} {15.5*tclk+0.5n} 0)
XFINT clk int_d int_en vdd_seq 0 enable_flop
XFREF clk ref_d ref_en vdd_seq 0 enable_flop
XFRST clk vdd_seq rst_int vdd_seq 0 enable_flop state={vddd}
VTST  tst_en 0 0
CWINT int_en  0 20f
CWREF ref_en  0 20f
CWRST rst_int 0 20f

XSW icell itest iref2 sum vout vcm int_en tst_en ref_en rst_int vdda 0 switches
VOUT  vout 0 1.0

* ----------------------------------------------------------------------------
* Comparator lag
* ----------------------------------------------------------------------------
* The comparator auto-zeroes on VCM, INP then falls by half the full-scale
* swing and ramps back at the DEINT slope of 2 uA on 28 pF. The latch stays
* in reset, and the lag is the time from INP crossing its stored level to
* the preamplifier's output at the latch crossing zero.

.param t_az = 500n
.param swing = 0.23
.param slope = {2u / 28p}
.param t_ramp = {t_az + 100n}
.param t_cross = {t_ramp + swing / slope}
VINNC inn_src 0 1.0
RINNC inn_src inn 100
VINPC inp 0 PWL(0 1.0 {t_az} 1.0 {t_az + 20n} {1.0 - swing} {t_ramp} {1.0 - swing}
+ {t_cross + 300n} {1.0 + slope * 300n})
VAZC  az 0 PWL(0 {vdd} {t_az} {vdd} {t_az + 0.5n} 0)
VDENC den 0 0
XCMPM inp inn vdd_seq az den cmpm vbn vdda 0 comparator
CCMPM cmpm 0 5f

.control
set num_threads=1

ac lin 1 1meg 1meg
let c_int_pf = -imag(i(vcap)) / (2 * pi * 1e6) * 1e12
echo "c_int_pf = $&c_int_pf"

save clk i(vsum) inp xcmpm.lp xcmpm.ln
tran 0.05n 4u
let period = 25n
let i_sum = i(vsum)
* current into SUM crossing half of its step, after the CLK edge that set it
let edge_int_on  = 4 * period + 0.25n
let edge_int_off = 8 * period + 0.25n
let edge_ref_on  = 12 * period + 0.25n
let edge_ref_off = 16 * period + 0.25n
meas tran t_int_on  when i_sum=1u  rise=1 td=$&edge_int_on
meas tran t_int_off when i_sum=1u  fall=1 td=$&edge_int_off
meas tran t_ref_on  when i_sum=-1u fall=1 td=$&edge_ref_on
meas tran t_ref_off when i_sum=-1u rise=1 td=$&edge_ref_off
let t_switch_on_ns  = ((t_int_on - edge_int_on) + (t_ref_on - edge_ref_on)) / 2 * 1e9
let t_switch_off_ns = ((t_int_off - edge_int_off) + (t_ref_off - edge_ref_off)) / 2 * 1e9


* level stored at the end of the auto-zero, then the two crossings
let latch_in = v(xcmpm.lp) - v(xcmpm.ln)
meas tran level_az find v(inp) at=490n
meas tran t_input when v(inp)=$&level_az rise=1 td=600n
meas tran t_latch when latch_in=0 rise=1 td=600n
let t_lag_cmp_ns = (t_latch - t_input) * 1e9

echo "t_switch_on_ns = $&t_switch_on_ns"
echo "t_switch_off_ns = $&t_switch_off_ns"
echo "t_lag_cmp_ns = $&t_lag_cmp_ns"
.endc
.end
