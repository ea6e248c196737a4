* conv.sp   three conversions at 0.25, 1 and 1.75 uA on transistors
.param tclk=25n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice

* ============================================================================
* Converter with its cell and bench sources
* ============================================================================
* One converter a cell current, each from its own operating point, because
* the input hands a current step to ICELL only after about 5 kOhm x C_CELL.

.subckt channel VDDA CLK CMP INT_EN TST_EN REF_EN RST_INT WE_PRE icell=1u

* cell: current into WE with its capacitance
ICELL 0 we {icell}
CCELL we 0 100n

* pin voltages through their source resistance
VVWE vwe_src 0 1.3
RVWE vwe_src vwe 1k
VVCM vcm_src 0 1.0
RVCM vcm_src vcm 100

* bench currents from VDDA, IREF and ITEST from identical 2 GOhm sources
IIREF  vdda iref  1u
RIREF  vdda iref  2G
IITEST vdda itest 1u
RITEST vdda itest 2G
IIBIAS vdda ibias 10u
RIBIAS vdda ibias 100meg

XDUT we vwe vcm iref itest ibias CLK CMP INT_EN TST_EN REF_EN RST_INT WE_PRE VDDA 0 dualslope
.ends channel

* ============================================================================
* Supplies, clock and control
* ============================================================================

VDDA1 vdda1 0 {vdd}
VDDA2 vdda2 0 {vdd}
VDDA3 vdda3 0 {vdd}

VCLK clk_src 0 PULSE(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCLK clk_src clk 50
VRSTN rst_n 0 PWL(0 0 50n 0 50.5n {vddd})
VSTART start 0 {vddd}
VTEST test 0 0

* ============================================================================
* Sequencers
* ============================================================================

.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.5n t_fall=0.5n
.model to_analog_reset dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=0.5n t_fall=0.5n
* 0.3 ns stands for the flops' clock-to-output delay
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_x3.vvp"] delay=0.3n

AIN [clk rst_n start test cmp3 cmp2 cmp1] [clk_d rst_n_d start_d test_d cmp3_d cmp2_d cmp1_d] to_logic
ASEQ [clk_d rst_n_d start_d test_d cmp3_d cmp2_d cmp1_d]
+ [int3_d int2_d int1_d tst3_d tst2_d tst1_d ref3_d ref2_d ref1_d rst3_d rst2_d rst1_d
+  pre3_d pre2_d pre1_d
+  b3_8 b3_7 b3_6 b3_5 b3_4 b3_3 b3_2 b3_1 b3_0
+  b2_8 b2_7 b2_6 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0
+  b1_8 b1_7 b1_6 b1_5 b1_4 b1_3 b1_2 b1_1 b1_0
+  done3_d done2_d done1_d ovr3_d ovr2_d ovr1_d] sequencer

AOUT [int1_d tst1_d ref1_d pre1_d int2_d tst2_d ref2_d pre2_d int3_d tst3_d ref3_d pre3_d
+     done1_d done2_d done3_d ovr1_d ovr2_d ovr3_d]
+    [int1_o tst1_o ref1_o pre1_o int2_o tst2_o ref2_o pre2_o int3_o tst3_o ref3_o pre3_o
+     done1 done2 done3 ovr1 ovr2 ovr3] to_analog
ARST [rst1_d rst2_d rst3_d] [rst1_o rst2_o rst3_o] to_analog_reset
ADOUT [b1_8 b1_7 b1_6 b1_5 b1_4 b1_3 b1_2 b1_1 b1_0
+      b2_8 b2_7 b2_6 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0
+      b3_8 b3_7 b3_6 b3_5 b3_4 b3_3 b3_2 b3_1 b3_0]
+     [d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+      d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+      d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0] to_analog

* logic drivers, about a small standard cell's output resistance
RINT1 int1_o int1 2k
RTST1 tst1_o tst1 2k
RREF1 ref1_o ref1 2k
RRST1 rst1_o rst1 2k
RPRE1 pre1_o pre1 2k
RINT2 int2_o int2 2k
RTST2 tst2_o tst2 2k
RREF2 ref2_o ref2 2k
RRST2 rst2_o rst2 2k
RPRE2 pre2_o pre2 2k
RINT3 int3_o int3 2k
RTST3 tst3_o tst3 2k
RREF3 ref3_o ref3 2k
RRST3 rst3_o rst3 2k
RPRE3 pre3_o pre3 2k

* ============================================================================
* Converters
* ============================================================================

X1 vdda1 clk cmp1 int1 tst1 ref1 rst1 pre1 channel icell=0.25u
X2 vdda2 clk cmp2 int2 tst2 ref2 rst2 pre2 channel icell=1u
X3 vdda3 clk cmp3 int3 tst3 ref3 rst3 pre3 channel icell=1.75u

.control
set num_threads=1
save clk start done1 done2 done3 ref1_o ref2_o ref3_o rst1_o rst2_o rst3_o x1.xdut.vout x2.xdut.vout x3.xdut.vout
+ x1.vcm x2.vcm x3.vcm i(VDDA1) i(VDDA2) i(VDDA3)
+ d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 ovr1 ovr2 ovr3
tran 0.5n 14.4u

* ----------------------------------------------------------------------------
* Codes, fractional counts and supply current
* ----------------------------------------------------------------------------
* The fractional count is the time from the clock edge that starts DEINT to
* VOUT's return to its level 2 ns before RST_INT opens, in periods; the code
* is the DOUT word after DONE. That level is the one the auto-zeroed
* comparator stores, so the count holds charge balance and the integrator's
* delay but not the OTA's offset, which the auto-zero removes.

let half = v(start)[0] / 2
let period = 25n
let last = length(time) - 1
let code_025 = 0
let code_100 = 0
let code_175 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let code_025 = code_025 + weight * (v(d1_$bit)[last] gt half)
  let code_100 = code_100 + weight * (v(d2_$bit)[last] gt half)
  let code_175 = code_175 + weight * (v(d3_$bit)[last] gt half)
  let weight = 2 * weight
end
let ovr_any = (v(ovr1)[last] gt half) + (v(ovr2)[last] gt half) + (v(ovr3)[last] gt half)

* A conversion that never strobes DONE leaves no measure, which voids the run.
meas tran t_done1 when v(done1)=$&half rise=1
meas tran t_done2 when v(done2)=$&half rise=1
meas tran t_done3 when v(done3)=$&half rise=1
let code_025 = code_025 * (t_done1 gt 0)
let code_100 = code_100 * (t_done2 gt 0)
let code_175 = code_175 * (t_done3 gt 0)

meas tran t_ref1 when v(ref1_o)=$&half rise=1
meas tran t_ref2 when v(ref2_o)=$&half rise=1
meas tran t_ref3 when v(ref3_o)=$&half rise=1
meas tran t_rst1 when v(rst1_o)=$&half fall=1
meas tran t_rst2 when v(rst2_o)=$&half fall=1
meas tran t_rst3 when v(rst3_o)=$&half fall=1
let t_az1 = t_rst1 - 2n
let t_az2 = t_rst2 - 2n
let t_az3 = t_rst3 - 2n
meas tran v_az1 find v(x1.xdut.vout) at=$&t_az1
meas tran v_az2 find v(x2.xdut.vout) at=$&t_az2
meas tran v_az3 find v(x3.xdut.vout) at=$&t_az3
meas tran t_cross1 when v(x1.xdut.vout)=$&v_az1 rise=1 from=$&t_ref1
meas tran t_cross2 when v(x2.xdut.vout)=$&v_az2 rise=1 from=$&t_ref2
meas tran t_cross3 when v(x3.xdut.vout)=$&v_az3 rise=1 from=$&t_ref3
let frac_025 = (t_cross1 - floor((t_ref1 - 0.25n) / period) * period - 0.25n) / period
let frac_100 = (t_cross2 - floor((t_ref2 - 0.25n) / period) * period - 0.25n) / period
let frac_175 = (t_cross3 - floor((t_ref3 - 0.25n) / period) * period - 0.25n) / period
let gain_error_pct = 100 * ((frac_175 - frac_025) / 192 - 1)

meas tran i1 avg i(VDDA1) from=1u to=13.7u
meas tran i2 avg i(VDDA2) from=1u to=13.7u
meas tran i3 avg i(VDDA3) from=1u to=13.7u
let idd_ua = -1e6 * (i1 + i2 + i3) / 3

echo "code_025 = $&code_025"
echo "code_100 = $&code_100"
echo "code_175 = $&code_175"
echo "frac_025 = $&frac_025"
echo "frac_100 = $&frac_100"
echo "frac_175 = $&frac_175"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ua = $&idd_ua"
echo "overrange_flags = $&ovr_any"
.endc
.end
