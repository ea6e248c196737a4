startup WE precharge from a discharged cell
* ============================================================================
* startup.sp   WE precharge from a discharged cell
* ============================================================================

.param icell=0.25u ccell=100n
* RST_N low time: 14 (R_pre + R_VWE) C_CELL, R_pre the switch at its worst.
* At slow_cold the switch first charges the cell in saturation at about
* 1.4 mA, which takes 5 of the 14 time constants; the other 9 settle it.
.param rpre=160 rvwe=100
.param tlow={14 * (rpre + rvwe) * ccell}
.csparam tlow={tlow}
* gear: trapezoidal integration rings on the stiff VWE node after release
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
IBIAS vdda ibias 10u
XBIAS ibias vbn vcasn vdda 0 bias

* ----------------------------------------------------------------------------
* Cell, references and load
* ----------------------------------------------------------------------------
ICELLSRC 0 we {icell}
CCELL we 0 {ccell}
VVWE vwe_src 0 1.3
RVWE vwe_src vwe {rvwe}
* WE_PRE from the sequencer: high while RST_N is low with TEST high, 1 ns fall
VPRE pre_src 0 PWL(0 {vddd} {tlow} {vddd} {tlow + 1n} 0)
RPRE pre_src we_pre 1k
* ICELL into SUM through the steering switches, which are the input's next
* stage. VSUM holds SUM as the integrator's virtual ground does and reads
* the current; RST_INT is closed, so VOUT sits on SUM.
VSUM sum 0 1.0
VCMP vcm_src 0 1.0
RVCM vcm_src vcm 100
ITSTS vdda itest 1u
RTSTS vdda itest 1G
IREF2S iref2 0 2u
RREF2S iref2 0 1G
VEN en_src 0 {vdd}
REN en_src int_en 2k
ROFF 0 off_en 2k
XSW icell itest iref2 sum sum vcm int_en off_en off_en en_src vdda 0 switches
CWICELL icell 0 40f

XDUT we vwe icell we_pre vbn vdda 0 rgc

.ic v(we)=0

.control
set num_threads=1
set currents = ( 0 0.25u 0 0.25u )
set cells = ( 100n 100n 100u 100u )
let worst_100n = 0
let worst_100u = 0
let sense_worst = 0
let runs = 0
let index = 1
while index le 4
  set current = $currents[$&index]
  set cell = $cells[$&index]
  alterparam icell = $current
  alterparam ccell = $cell
  reset
  let release = tlow
  let stop = release + 12u
  let step = stop / 2000
  tran $&step $&stop uic

  let pin = v(we) - v(vwe)
  let sense = v(xdut.sense) - v(vwe)
  let later = release + 10u
  meas tran pin_release find pin at=$&release > /dev/null
  meas tran pin_later find pin at=$&later > /dev/null
  meas tran sense_release find sense at=$&release > /dev/null
  meas tran sense_later find sense at=$&later > /dev/null
  let error = -1
  let sense_error = -1
  let error = 1e3 * max(abs(pin_release), abs(pin_later))
  let sense_error = 1e3 * max(abs(sense_release), abs(sense_later))
  let runs = runs + (error ge 0) * (sense_error ge 0)
  echo "icell $current ccell $cell: tlow $&release s, pin $&pin_release then $&pin_later, sense $&sense_release then $&sense_later"
  * WE through the precharge at 0.25 uA and 100 nF for the datasheet's plot
  if index eq 2
    set wr_singlescale
    set wr_vecnames
    wrdata startup.txt v(we) v(vwe) v(we_pre)
  end
  if index le 2
    let worst_100n = max(worst_100n, error)
  else
    let worst_100u = max(worst_100u, error)
  end
  let sense_worst = max(sense_worst, sense_error)
  destroy all
  let index = index + 1
end

* a run that failed leaves every figure unprinted
if runs eq 4
  let we_error_mv_100n = worst_100n
  let we_error_mv_100u = worst_100u
  let sense_error_mv = sense_worst
end
echo "we_error_mv_100n = $&we_error_mv_100n"
echo "we_error_mv_100u = $&we_error_mv_100u"
echo "sense_error_mv = $&sense_error_mv"
.endc
.end
