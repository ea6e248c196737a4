* testmode.sp   DC mirror ratio, then one test-mode conversion
.param tclk=25n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice

* ============================================================================
* Converter, cell at zero current
* ============================================================================

VDDA vdda 0 {vdd}

ICELL 0 we 0
CCELL we 0 100n
VVWE vwe_src 0 1.3
RVWE vwe_src vwe 1k
VVCM vcm_src 0 1.0
RVCM vcm_src vcm 100

* IREF and ITEST from identical 2 GOhm sources
IIREF  vdda iref  1u
RIREF  vdda iref  2G
IITEST vdda itest 1u
RITEST vdda itest 2G
IIBIAS vdda ibias 10u
RIBIAS vdda ibias 100meg

XDUT we vwe vcm iref itest ibias clk cmp int_en tst_en ref_en rst_int we_pre vdda 0 dualslope

* ============================================================================
* Clock, control and sequencer
* ============================================================================

VCLK clk_src 0 PULSE(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCLK clk_src clk 50
VRSTN rst_n 0 PWL(0 0 50n 0 50.5n {vddd})
VSTART start 0 {vddd}
VTEST test 0 {vddd}

.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.5n t_fall=0.5n
.model to_analog_reset dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=0.5n t_fall=0.5n
* 0.3 ns stands for the flops' clock-to-output delay
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/dualslope_seq.vvp"] delay=0.3n

AIN [clk rst_n start test cmp] [clk_d rst_n_d start_d test_d cmp_d] to_logic
ASEQ [clk_d rst_n_d start_d test_d cmp_d]
+ [int_d tst_d ref_d rst_d pre_d b8 b7 b6 b5 b4 b3 b2 b1 b0 done_d ovr_d] sequencer
AOUT [int_d tst_d ref_d pre_d done_d ovr_d b8 b7 b6 b5 b4 b3 b2 b1 b0]
+    [int_o tst_o ref_o pre_o done ovr d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0] to_analog
ARST [rst_d] [rst_o] to_analog_reset

* logic drivers, about a small standard cell's output resistance
RINT int_o int_en 2k
RTST tst_o tst_en 2k
RREF ref_o ref_en 2k
RRST rst_o rst_int 2k
RPRE pre_o we_pre 2k

.control
set num_threads=1
save start done ovr ref_o rst_o xdut.vout vcm vdda iref itest i(VVCM)
+ d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
tran 0.5n 27u

* ----------------------------------------------------------------------------
* DC ratio at the operating point, everything dumped to VCM
* ----------------------------------------------------------------------------
* With no cell current the VCM pin carries ITEST less IREF2, so the same
* mirror instance gives its own DC ratio.

let i_iref = 1u + (v(vdda)[0] - v(iref)[0]) / 2G
let i_itest = 1u + (v(vdda)[0] - v(itest)[0]) / 2G
let i_iref2 = i_itest - i(VVCM)[0]
let ratio_dc = i_iref2 / i_iref
let itest_iref_pct = 100 * (i_itest / i_iref - 1)

* ----------------------------------------------------------------------------
* Test-mode count
* ----------------------------------------------------------------------------

let half = v(start)[0] / 2
let period = 25n
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let count = count + weight * (v(d_$bit)[last] gt half)
  let weight = 2 * weight
end
let overrange = v(ovr)[last] gt half
meas tran t_done when v(done)=$&half rise=1
let count = count * (t_done gt 0)
meas tran t_ref when v(ref_o)=$&half rise=1
meas tran t_rst when v(rst_o)=$&half fall=1
let t_az = t_rst - 2n
meas tran v_az find v(xdut.vout) at=$&t_az
meas tran t_cross when v(xdut.vout)=$&v_az rise=1 from=$&t_ref
let frac = (t_cross - floor((t_ref - 0.25n) / period) * period - 0.25n) / period
let ratio_count = 512 / count
let ratio_error_pct = 100 * (ratio_count / ratio_dc - 1)
let ratio_frac_error_pct = 100 * ((512 / frac) / ratio_dc - 1)

echo "ratio_dc = $&ratio_dc"
echo "itest_iref_pct = $&itest_iref_pct"
echo "count = $&count"
echo "count_frac = $&frac"
echo "overrange = $&overrange"
echo "ratio_error_pct = $&ratio_error_pct"
echo "ratio_frac_error_pct = $&ratio_frac_error_pct"
.endc
.end
