zero one conversion at zero cell current
* ============================================================================
* zero.sp   one conversion at zero cell current
* ============================================================================

.param tclk  = 25n
.param ccell = 100n
* the model bench runs this converter at other currents too
.param icell = 0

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
VTEST  test   0   0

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
* TST_EN and WE_PRE stay low through a normal conversion, so a kit buffer
* holds each.
XINT clk int_s int_en  vdd_seq 0 enable_flop
XTST tst_s tst_en      vdd_seq 0 enable_gate
XREF clk ref_s ref_en  vdd_seq 0 enable_flop
XRST clk rst_s rst_int vdd_seq 0 enable_flop state={vddd}
XPRE pre_s we_pre      vdd_seq 0 enable_gate
XCMP clk cmp           vdd_seq 0 cmp_flop

* ============================================================================
* Converter
* ============================================================================

X1 vdda bench clk cmp int_en tst_en ref_en rst_int we_pre channel icell={icell}

.control
set num_threads=1
save start done ovr d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
* The run ends 60 ns after DONE, well before the next conversion's result.
tran 1n 13.885u

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
* Code and flag are read at the end, and only once DONE has risen.

let half = v(start)[0] / 2
let last = length(time) - 1
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let word = word + weight * (v(d_$bit)[last] gt half)
  let weight = 2 * weight
end
meas tran t_done when v(done)=half rise=1
let code = word * (t_done gt 0)
let overrange = (v(ovr)[last] gt half) * (t_done gt 0)

echo "code = $&code"
echo "overrange = $&overrange"
.endc
.end
