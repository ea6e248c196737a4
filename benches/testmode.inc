* ============================================================================
* testmode.inc   DC mirror ratio, then one test-mode conversion
* ============================================================================
* The netlist and measurements of the test-mode decks, which differ only in
* the mismatch switch.

.param tclk = 25n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice
.include $ROOT/benches/logic_interface.inc

* KLU factors the larger matrix of the kit cells faster than the default
.option klu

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

* IREF and ITEST from identical 2 GOhm sources, each through an ammeter
IIREF  vdda      iref_src  1u
RIREF  vdda      iref_src  2G
VAIREF iref_src  iref      0
IITEST vdda      itest_src 1u
RITEST vdda      itest_src 2G
VAITEST itest_src itest    0
IIBIAS vdda      ibias     10u
RIBIAS vdda      ibias     100meg

XDUT we vwe vcm iref itest ibias clk cmp int_en tst_en ref_en rst_int we_pre vdda 0 dualslope

* ============================================================================
* Supplies, clocks and control
* ============================================================================

VDDD  vdd_seq 0 {vddd}

* The sequencer's clock has its first edge at 0, so its reset values reach
* the kit flops before their own first edge.
VCLK  clk_src 0   PULSE(0 {vddd} {clk_advance} 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCLK  clk_src clk 50
VSCLK seq_clk 0   PULSE(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
* RST_N rises half a period away from either clock
VRSTN rst_n   0   PWL(0 0 37.5n 0 38n {vddd})
VSTART start  0   {vddd}
VTEST  test   0   {vddd}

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
* Every enable that changes in this bench comes from a kit flop. INT_EN and
* WE_PRE stay low in test mode, so a kit buffer holds each.
XINT int_s int_en vdd_seq 0 enable_gate
XTST clk tst_s tst_en  vdd_seq 0 enable_flop
XREF clk ref_s ref_en  vdd_seq 0 enable_flop
XRST clk rst_s rst_int vdd_seq 0 enable_flop state={vddd}
XPRE pre_s we_pre vdd_seq 0 enable_gate
XCMP clk cmp vdd_seq 0 cmp_flop

.control
set num_threads=1
save clk start done ovr ref_en rst_int xdut.vout i(VAIREF) i(VAITEST)
+ @m.xdut.xsw.xsr1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xsw.xsr2.msky130_fd_pr__nfet_01v8_lvt[id]
+ d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
tran 0.5n 27u

* ----------------------------------------------------------------------------
* DC ratio at the operating point, everything dumped to VCM
* ----------------------------------------------------------------------------
* IREF and ITEST are read from their ammeters. IREF2 is the sum of the
* drain currents of its two steering switches, the only paths from the
* node, because the VCM pin also feeds the comparator's auto-zero divider.

let i_iref = i(VAIREF)[0]
let i_itest = i(VAITEST)[0]
meas tran id_sum find @m.xdut.xsw.xsr1.msky130_fd_pr__nfet_01v8_lvt[id] at=0
meas tran id_vcm find @m.xdut.xsw.xsr2.msky130_fd_pr__nfet_01v8_lvt[id] at=0
let i_iref2 = id_sum + id_vcm
let ratio_dc = i_iref2 / i_iref
let itest_iref_pct = 100 * (i_itest / i_iref - 1)

* ----------------------------------------------------------------------------
* Test-mode count
* ----------------------------------------------------------------------------
* The count is the DOUT word once DONE has risen. The fractional count is
* taken as in the conv bench.

let half = v(start)[0] / 2
let period = 25n
let last = length(time) - 1
let word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let word = word + weight * (v(d_$bit)[last] gt half)
  let weight = 2 * weight
end
let overrange = v(ovr)[last] gt half
meas tran t_done when v(done)=half rise=1
let count = word * (t_done gt 0)

let extrapolated = 0
meas tran t_ref when v(ref_en)=half rise=1
meas tran t_drop when v(ref_en)=half fall=1 from=t_ref
meas tran t_rst when v(rst_int)=half fall=1
let t_before = t_ref - period
let t_after = t_drop - period
meas tran t_start when v(clk)=half rise=1 from=t_before
meas tran t_end when v(clk)=half rise=1 from=t_after
let t_az = t_rst - 2n
let t_late = t_end - 2n
let t_early = t_late - 4 * period
meas tran level find v(xdut.vout) at=t_az
meas tran v_late find v(xdut.vout) at=t_late
meas tran v_early find v(xdut.vout) at=t_early
if v_late ge level
  meas tran t_cross when v(xdut.vout)=level rise=1 from=t_ref
else
  let slope = (v_late - v_early) / (4 * period)
  if slope gt 0
    let t_cross = t_late + (level - v_late) / slope
    let extrapolated = 1
  end
end
let frac = (t_cross - t_start) / period

* ----------------------------------------------------------------------------
* Ratio errors
* ----------------------------------------------------------------------------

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
echo "extrapolated_counts = $&extrapolated"
.endc
