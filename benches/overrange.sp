overrange an 8 uA conversion, then one at 1 uA
* ============================================================================
* overrange.sp   recovery from an 8 uA conversion
* ============================================================================

* No bench steps the cell current, because the input hands a step to ICELL
* only after 5 kOhm x C_CELL. The 8 uA conversion is therefore a test-mode
* one, with 8 uA on ITEST from a source like IREF's, and the cell carries
* a constant 1 uA throughout. Both runs leave the integrator at its rail.
.param tclk  = 25n
.param ccell = 100n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice
.include $ROOT/benches/logic_interface.inc
.include $ROOT/benches/channel.inc

* KLU factors the larger matrix of the kit cells faster than the default
.option klu

* ============================================================================
* Supplies, clocks and control
* ============================================================================

VDDA  vdda    0 {vdd}
VDDD  vdd_seq 0 {vddd}
VBNCH bench   0 {vdd}

* The sequencer's clock has its first edge at 0, so its reset values reach
* the kit flops before their own first edge.
VCLK  clk_src 0   PULSE(0 {vddd} {clk_advance} 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCLK  clk_src clk 50
VSCLK seq_clk 0   PULSE(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
* RST_N rises half a period away from either clock
VRSTN rst_n   0   PWL(0 0 37.5n 0 38n {vddd})
VSTART start  0   {vddd}
* TEST falls early in the test-mode conversion. The sequencer takes the mode
* only at a start, so the next conversion is a normal one.
VTEST  test   0   PWL(0 {vddd} 1037.5n {vddd} 1038n 0)

* ============================================================================
* Sequencer
* ============================================================================

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/dualslope_seq.vvp"] delay=50p

AIN [seq_clk rst_n start test cmp] [clk_d rst_n_d start_d test_d cmp_d] to_logic
ASEQ [clk_d rst_n_d start_d test_d cmp_d]
+ [int_d tst_d ref_d rst_d pre_d b8 b7 b6 b5 b4 b3 b2 b1 b0 done_d ovr_d] sequencer
AOUT [int_d tst_d ref_d pre_d] [int_s tst_s ref_s pre_s] to_flop
ARST [rst_d] [rst_s] to_flop_1
AFLAG [done_d ovr_d b8 b7 b6 b5 b4 b3 b2 b1 b0]
+     [done ovr d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0] to_flop

* ----------------------------------------------------------------------------
* Kit cells on the macro's pins
* ----------------------------------------------------------------------------
* INT_EN and TST_EN both change in this bench, so each comes from a flop.
XINT clk int_s int_en  vdd_seq 0 enable_flop
XTST clk tst_s tst_en  vdd_seq 0 enable_flop
XREF clk ref_s ref_en  vdd_seq 0 enable_flop
XRST clk rst_s rst_int vdd_seq 0 enable_flop state={vddd}
XPRE pre_s we_pre      vdd_seq 0 enable_gate
XCMP clk cmp           vdd_seq 0 cmp_flop

* ============================================================================
* Converter
* ============================================================================

X1 vdda bench clk cmp int_en tst_en ref_en rst_int we_pre channel icell=1u itest=8u

.control
set num_threads=1
save clk start done ovr ref_en rst_int x1.xdut.vout d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
* The run ends 60 ns after the second DONE.
tran 1n 40.335u

* ----------------------------------------------------------------------------
* Words and flags
* ----------------------------------------------------------------------------
* Each conversion's word and flag are read half a period after its DONE.

let half = v(start)[0] / 2
let period = 25n
foreach n 1 2
  unlet t_done t_read word weight bit flag
  meas tran t_done when v(done)=half rise=$n
  let t_read = t_done + period / 2
  let word = 0
  let weight = 1
  foreach index 0 1 2 3 4 5 6 7 8
    unlet bit
    meas tran bit find v(d_$index) at=t_read
    let word = word + weight * (bit gt half)
    let weight = 2 * weight
  end
  meas tran flag find v(ovr) at=t_read
  let word$n = word * (t_done gt 0)
  let flag$n = (flag gt half) * (t_done gt 0)
end

* ----------------------------------------------------------------------------
* Phase lengths
* ----------------------------------------------------------------------------
* Integration runs from RST_INT opening to REF_EN rising, 512 periods in
* test mode and 256 in normal mode. RST_INT stays closed from the end of
* the first DEINT through DONE and the reset, 34 periods after a long reset.

meas tran t_open1 when v(rst_int)=half fall=1
meas tran t_ref1 when v(ref_en)=half rise=1
meas tran t_close when v(rst_int)=half rise=1 from=t_ref1
meas tran t_open2 when v(rst_int)=half fall=2
meas tran t_ref2 when v(ref_en)=half rise=2
let integrate_8u = (t_ref1 - t_open1) / period
let integrate_1u = (t_ref2 - t_open2) / period
let reset_periods = (t_open2 - t_close) / period

* ----------------------------------------------------------------------------
* Fractional count of the 1 uA conversion
* ----------------------------------------------------------------------------
* Taken as in the conv bench, from the level that the comparator stores in
* the long reset.

let extrapolated = 0
meas tran t_drop when v(ref_en)=half fall=1 from=t_ref2
let t_before = t_ref2 - period
let t_after = t_drop - period
meas tran t_start when v(clk)=half rise=1 from=t_before
meas tran t_end when v(clk)=half rise=1 from=t_after
let t_az = t_open2 - 2n
let t_late = t_end - 2n
let t_early = t_late - 4 * period
meas tran level find v(x1.xdut.vout) at=t_az
meas tran v_late find v(x1.xdut.vout) at=t_late
meas tran v_early find v(x1.xdut.vout) at=t_early
if v_late ge level
  meas tran t_cross when v(x1.xdut.vout)=level rise=last from=t_ref2 to=t_late
else
  let slope = (v_late - v_early) / (4 * period)
  if slope gt 0
    let t_cross = t_late + (level - v_late) / slope
    let extrapolated = 1
  end
end
let frac = (t_cross - t_start) / period

echo "dout_8u = $&word1"
echo "overrange_8u = $&flag1"
echo "integrate_8u = $&integrate_8u"
echo "reset_periods = $&reset_periods"
echo "dout_1u = $&word2"
echo "overrange_1u = $&flag2"
echo "integrate_1u = $&integrate_1u"
echo "frac_1u = $&frac"
echo "extrapolated_counts = $&extrapolated"
.endc
.end
