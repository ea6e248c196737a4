* ============================================================================
* conv_x3.inc   three converters with their sequencers and kit cells
* ============================================================================
* The deck sets icell1, icell2, icell3 and ccell, and includes the macro.

.param tclk = 25n

.include $ROOT/benches/logic_interface.inc
.include $ROOT/benches/channel.inc

* ============================================================================
* Supplies, clocks and control
* ============================================================================

VDDA1 vdda1   0 {vdd}
VDDA2 vdda2   0 {vdd}
VDDA3 vdda3   0 {vdd}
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
* Sequencers
* ============================================================================

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_x3.vvp"] delay=50p

AIN [seq_clk rst_n start test cmp3 cmp2 cmp1] [clk_d rst_n_d start_d test_d cmp3_d cmp2_d cmp1_d] to_logic
ASEQ [clk_d rst_n_d start_d test_d cmp3_d cmp2_d cmp1_d]
+ [int3_d int2_d int1_d tst3_d tst2_d tst1_d ref3_d ref2_d ref1_d rst3_d rst2_d rst1_d
+  pre3_d pre2_d pre1_d
+  b3_8 b3_7 b3_6 b3_5 b3_4 b3_3 b3_2 b3_1 b3_0
+  b2_8 b2_7 b2_6 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0
+  b1_8 b1_7 b1_6 b1_5 b1_4 b1_3 b1_2 b1_1 b1_0
+  done3_d done2_d done1_d ovr3_d ovr2_d ovr1_d] sequencer

AOUT [int1_d tst1_d ref1_d pre1_d int2_d tst2_d ref2_d pre2_d int3_d tst3_d ref3_d pre3_d]
+    [int1_s tst1_s ref1_s pre1_s int2_s tst2_s ref2_s pre2_s int3_s tst3_s ref3_s pre3_s] to_flop
ARST [rst1_d rst2_d rst3_d] [rst1_s rst2_s rst3_s] to_flop_1
AFLAG [done1_d done2_d done3_d ovr1_d ovr2_d ovr3_d] [done1 done2 done3 ovr1 ovr2 ovr3] to_flop
ADOUT [b1_8 b1_7 b1_6 b1_5 b1_4 b1_3 b1_2 b1_1 b1_0
+      b2_8 b2_7 b2_6 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0
+      b3_8 b3_7 b3_6 b3_5 b3_4 b3_3 b3_2 b3_1 b3_0]
+     [d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+      d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+      d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0] to_flop

* ----------------------------------------------------------------------------
* Kit cells on the macro's pins
* ----------------------------------------------------------------------------
* Every enable that changes in this bench comes from a kit flop. TST_EN and
* WE_PRE stay low through a normal conversion, so a kit buffer holds each.
XINT1 clk int1_s int1 vdd_seq 0 enable_flop
XTST1 tst1_s tst1 vdd_seq 0 enable_gate
XREF1 clk ref1_s ref1 vdd_seq 0 enable_flop
XRST1 clk rst1_s rst1 vdd_seq 0 enable_flop state={vddd}
XPRE1 pre1_s pre1 vdd_seq 0 enable_gate
XCMP1 clk cmp1 vdd_seq 0 cmp_flop

XINT2 clk int2_s int2 vdd_seq 0 enable_flop
XTST2 tst2_s tst2 vdd_seq 0 enable_gate
XREF2 clk ref2_s ref2 vdd_seq 0 enable_flop
XRST2 clk rst2_s rst2 vdd_seq 0 enable_flop state={vddd}
XPRE2 pre2_s pre2 vdd_seq 0 enable_gate
XCMP2 clk cmp2 vdd_seq 0 cmp_flop

XINT3 clk int3_s int3 vdd_seq 0 enable_flop
XTST3 tst3_s tst3 vdd_seq 0 enable_gate
XREF3 clk ref3_s ref3 vdd_seq 0 enable_flop
XRST3 clk rst3_s rst3 vdd_seq 0 enable_flop state={vddd}
XPRE3 pre3_s pre3 vdd_seq 0 enable_gate
XCMP3 clk cmp3 vdd_seq 0 cmp_flop

* ============================================================================
* Converters
* ============================================================================

X1 vdda1 bench clk cmp1 int1 tst1 ref1 rst1 pre1 channel icell={icell1}
X2 vdda2 bench clk cmp2 int2 tst2 ref2 rst2 pre2 channel icell={icell2}
X3 vdda3 bench clk cmp3 int3 tst3 ref3 rst3 pre3 channel icell={icell3}
