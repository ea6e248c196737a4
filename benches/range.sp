range conversions at the ends of the range
* ============================================================================
* range.sp   codes at 1 LSB, 255 LSB and overrange
* ============================================================================

* 1 LSB and 255 LSB are the centres of codes 1 and 255
.param icell1 = 7.8125n
.param icell2 = 1.99219u
.param icell3 = 2.05u
.param ccell  = 100n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice
.include $ROOT/benches/conv_x3.inc

* KLU factors the larger matrix of the kit cells faster than the default.
* At the default reltol the comparator's floating held nodes gain a charge
* error in every latch decision (design review, F14), which at fast_hot
* delays the trip of the 255 LSB conversion past the 256th count, so it
* reads OVR from a fractional count of 254.45. At reltol 1e-4 it reads 255
* without OVR from the same count. This deck runs outside CI, so it takes
* the tighter tolerance at about twice the CPU time.
.option klu reltol=1e-4

.control
set num_threads=1
save clk start done1 done2 done3 ref1 ref2 ref3 rst1 rst2 rst3
+ x1.xdut.vout x2.xdut.vout x3.xdut.vout
+ d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 ovr1 ovr2 ovr3
* The run ends 60 ns after DONE, well before the next conversion's result.
tran 1n 13.885u

* ----------------------------------------------------------------------------
* Codes and flags
* ----------------------------------------------------------------------------
* Both are read at the end, and only once DONE has risen.

let half = v(start)[0] / 2
let period = 25n
let last = length(time) - 1
foreach k 1 2 3
  unlet t_done
  let word = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    let word = word + weight * (v(d{$k}_$bit)[last] gt half)
    let weight = 2 * weight
  end
  meas tran t_done when v(done$k)=half rise=1
  let code$k = word * (t_done gt 0)
  let flag$k = (v(ovr$k)[last] gt half) * (t_done gt 0)
end

* ----------------------------------------------------------------------------
* Fractional counts
* ----------------------------------------------------------------------------
* Taken as in the conv bench. Above full scale the comparator never trips,
* so the crossing is extrapolated from the last four periods of DEINT.

let extrapolated = 0
foreach k 1 2 3
  unlet t_ref t_drop t_rst t_before t_after t_start t_end t_az t_late t_early
  unlet level v_late v_early slope t_cross
  meas tran t_ref when v(ref$k)=half rise=1
  meas tran t_drop when v(ref$k)=half fall=1 from=t_ref
  meas tran t_rst when v(rst$k)=half fall=1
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

echo "code_1lsb = $&code1"
echo "overrange_1lsb = $&flag1"
echo "frac_1lsb = $&frac1"
echo "code_255lsb = $&code2"
echo "overrange_255lsb = $&flag2"
echo "frac_255lsb = $&frac2"
echo "code_over = $&code3"
echo "overrange_over = $&flag3"
echo "frac_over = $&frac3"
echo "extrapolated_counts = $&extrapolated"
.endc
.end
