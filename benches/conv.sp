conv three conversions on transistors
* ============================================================================
* conv.sp   three conversions at 0.25, 1 and 1.75 uA
* ============================================================================

* cell currents and capacitance; make targets change them with --at
.param icell1 = 0.25u
.param icell2 = 1u
.param icell3 = 1.75u
.param ccell  = 100n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice
.include $ROOT/benches/conv_x3.inc

* KLU factors the larger matrix of the kit cells faster than the default
.option klu

.control
set num_threads=1
save clk start done1 done2 done3 ref1 ref2 ref3 rst1 rst2 rst3
+ x1.xdut.vout x2.xdut.vout x3.xdut.vout i(VDDA1) i(VDDA2) i(VDDA3)
+ i(v.x1.vawe) i(v.x2.vawe) i(v.x3.vawe)
+ d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 ovr1 ovr2 ovr3 cmp2
* A 1 ns step bound: the kit cells doubled the CPU time at 0.5 ns, and the
* figures moved by under 0.003 count (Conversion Bench and Sequencer, 1.1).
tran 1n 14.4u

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* The code is the DOUT word at the end, and only once DONE has risen: a
* conversion that never strobes DONE leaves its code unprinted.

let half = v(start)[0] / 2
let period = 25n
let last = length(time) - 1
let word1 = 0
let word2 = 0
let word3 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let word1 = word1 + weight * (v(d1_$bit)[last] gt half)
  let word2 = word2 + weight * (v(d2_$bit)[last] gt half)
  let word3 = word3 + weight * (v(d3_$bit)[last] gt half)
  let weight = 2 * weight
end
let ovr_any = (v(ovr1)[last] gt half) + (v(ovr2)[last] gt half) + (v(ovr3)[last] gt half)

meas tran t_done1 when v(done1)=half rise=1
meas tran t_done2 when v(done2)=half rise=1
meas tran t_done3 when v(done3)=half rise=1
let code_025 = word1 * (t_done1 gt 0)
let code_100 = word2 * (t_done2 gt 0)
let code_175 = word3 * (t_done3 gt 0)

* ----------------------------------------------------------------------------
* Fractional counts
* ----------------------------------------------------------------------------
* The count runs from the CLK edge that starts DEINT to VOUT's return to its
* level 2 ns before RST_INT opens, the level that the auto-zeroed comparator
* stores. It then holds charge balance and the integrator's delay but not
* the OTA's offset. The crossing is the last rising one before the CLK edge
* that drops REF_EN, because REF_EN's rise lifts VOUT by about 5 mV for a
* nanosecond, a crossing of its own below a few counts. If the comparator
* stopped DEINT first, REF_EN's switch charge would pass for the crossing,
* so the crossing is extrapolated from VOUT's slope over the last four
* periods of DEINT, read at one phase of the clock to cancel the
* comparator's kickback.

let extrapolated = 0
foreach k 1 2 3
  unlet t_ref t_drop t_rst t_before t_after t_start t_end t_az t_late t_early
  unlet level v_late v_early slope t_cross
  meas tran t_ref when v(ref$k)=half rise=1
  meas tran t_drop when v(ref$k)=half fall=1 from=t_ref
  meas tran t_rst when v(rst$k)=half fall=1
  meas tran iwe$k avg i(v.x{$k}.vawe) from=t_rst to=t_ref
  let t_before = t_ref - period
  let t_after = t_drop - period
  meas tran t_start when v(clk)=half rise=1 from=t_before
  meas tran t_end when v(clk)=half rise=1 from=t_after
  let t_az = t_rst - 2n
  let t_late = t_end - 2n
  let t_early = t_late - 4 * period
  meas tran level find v(x{$k}.xdut.vout) at=t_az
  meas tran v_late find v(x{$k}.xdut.vout) at=t_late
  meas tran v_early find v(x{$k}.xdut.vout) at=t_early
  if v_late ge level
    meas tran t_cross when v(x{$k}.xdut.vout)=level rise=last from=t_ref to=t_late
  else
    let slope = (v_late - v_early) / (4 * period)
    if slope gt 0
      let t_cross = t_late + (level - v_late) / slope
      let extrapolated = extrapolated + 1
    end
  end
  let frac$k = (t_cross - t_start) / period
end
let frac_025 = frac1
let frac_100 = frac2
let frac_175 = frac3
let gain_error_pct = 100 * ((frac_175 - frac_025) / 192 - 1)

* ----------------------------------------------------------------------------
* Offset
* ----------------------------------------------------------------------------
* The line through the fractional counts of the first and third converters
* meets zero current at the offset. Each input is the mean current into WE
* over that converter's integration.

let offset_counts = frac1 - iwe1 * (frac3 - frac1) / (iwe3 - iwe1)

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------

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
echo "offset_counts = $&offset_counts"
echo "idd_ua = $&idd_ua"
echo "overrange_flags = $&ovr_any"
echo "extrapolated_counts = $&extrapolated"

* ----------------------------------------------------------------------------
* Waveforms of the second converter
* ----------------------------------------------------------------------------
* VOUT, CMP and REF_EN on a 5 ns grid in a plot of their own, for the
* datasheet's plot

set conv_plot = $curplot
setplot new
compose time start=0 stop=14.4u step=5n
setscale time
let vout = interpolate({$conv_plot}.x2.xdut.vout)
let cmp = interpolate({$conv_plot}.cmp2)
let ref_en = interpolate({$conv_plot}.ref2)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt vout cmp ref_en
.endc
.end
