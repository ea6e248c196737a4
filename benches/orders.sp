orders two conversions in a row on transistors
* ============================================================================
* orders.sp   two conversions in a row, residue carried over
* ============================================================================

* START stays high, so the second conversion of each converter follows the
* first one's residue through the 4-period reset.
.param icell1 = 0.25u
.param icell2 = 1u
.param icell3 = 1.95u
.param ccell  = 100n

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/dualslope.spice
.include $ROOT/benches/conv_x3.inc

* KLU factors the larger matrix of the kit cells faster than the default
.option klu

.control
set num_threads=1
save clk start done1 done2 done3 ref1 ref2 ref3 rst1 rst2 rst3
+ x1.xdut.vout x2.xdut.vout x3.xdut.vout
+ d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+ d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1 d3_0 ovr1 ovr2 ovr3
* The run ends 60 ns after the second DONE.
tran 1n 26.885u

* ----------------------------------------------------------------------------
* Codes and fractional counts
* ----------------------------------------------------------------------------
* Code and flag of conversion n are read half a period after the n-th rise
* of DONE, and DOUT holds them until the next DONE. The fractional count is
* taken as in the conv bench, from the level that the comparator stores in
* the conversion's own reset.

let half = v(start)[0] / 2
let period = 25n
let flags = 0
let extrapolated = 0
foreach k 1 2 3
  foreach n 1 2
* code and flag
    unlet t_done t_read word weight bit flag
    meas tran t_done when v(done$k)=half rise=$n
    let t_read = t_done + period / 2
    let word = 0
    let weight = 1
    foreach index 0 1 2 3 4 5 6 7 8
      unlet bit
      meas tran bit find v(d{$k}_$index) at=t_read
      let word = word + weight * (bit gt half)
      let weight = 2 * weight
    end
    meas tran flag find v(ovr$k) at=t_read
    let code{$k}_$n = word * (t_done gt 0)
    let flags = flags + (flag gt half)
* fractional count
    unlet t_ref t_drop t_rst t_before t_after t_start t_end t_az t_late t_early
    unlet level v_late v_early slope t_cross
    meas tran t_ref when v(ref$k)=half rise=$n
    meas tran t_drop when v(ref$k)=half fall=1 from=t_ref
    meas tran t_rst when v(rst$k)=half fall=$n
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
    let frac{$k}_$n = (t_cross - t_start) / period
  end
end

* ----------------------------------------------------------------------------
* Shift
* ----------------------------------------------------------------------------
* The second fractional count less the first, the largest in size of the
* three. A missing count leaves the shift unprinted.

let worst = 0
foreach k 1 2 3
  unlet shift
  let shift = frac{$k}_2 - frac{$k}_1
  if abs(shift) gt abs(worst)
    let worst = shift
  end
end
let shift_lsb = worst + 0 * (frac1_1 + frac1_2 + frac2_1 + frac2_2 + frac3_1 + frac3_2)

echo "code_low_1 = $&code1_1"
echo "code_low_2 = $&code1_2"
echo "frac_low_1 = $&frac1_1"
echo "frac_low_2 = $&frac1_2"
echo "code_mid_1 = $&code2_1"
echo "code_mid_2 = $&code2_2"
echo "frac_mid_1 = $&frac2_1"
echo "frac_mid_2 = $&frac2_2"
echo "code_high_1 = $&code3_1"
echo "code_high_2 = $&code3_2"
echo "frac_high_1 = $&frac3_1"
echo "frac_high_2 = $&frac3_2"
echo "shift_lsb = $&shift_lsb"
echo "overrange_flags = $&flags"
echo "extrapolated_counts = $&extrapolated"
.endc
.end
