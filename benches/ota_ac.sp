ota_ac integrator loop gain
* ============================================================================
* ota_ac.sp   integrator loop gain with converter loads
* ============================================================================
* vdd comes from the corner header and is not set here.

.param vcm    = 1.0
.param rvcm   = 1k
.param ccmpw  = 50f
.param lbreak = 1e12

.include $ROOT/spice/integrator.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA  vdda  0        {vdd}
VIOTA vdda  vdda_ota 0
IBIAS vdda  ibias    10u
XBIAS ibias vbn vcasn vdda 0 bias

* VCM pin through the output resistance of its reference
VREF  vref  0        {vcm}
RVCM  vref  vcm      {rvcm}

* ----------------------------------------------------------------------------
* Integrator, opened between the array and the OTA input
* ----------------------------------------------------------------------------
XOTA   vcm inn vout vbn vdda_ota 0 ota
XARRAY sum vout 0 integrator_array

* ----------------------------------------------------------------------------
* Next stages as in DEINT
* ----------------------------------------------------------------------------
* IREF2 is steered into SUM and RST_INT is open, so the switch junctions and
* the reset switch load SUM and VOUT. The comparator is out of auto-zero and
* its input pair loads VOUT.
VINT   int_en  0     0
VTST   tst_en  0     0
VREFEN ref_en  0     {vddd}
VRST   rst_int 0     0
ICELL  vdda    icell 0
RCELL  vdda    icell 1G
ITEST  vdda    itest 1u
RTEST  vdda    itest 1G
IREF2  iref2   0     2u
RREF2  iref2   0     1G
XSW    icell itest iref2 sum vout vcm int_en tst_en ref_en rst_int vdda 0 switches
XCMP   vout vcm 0 0 0 cmp vbn vdda 0 comparator

* wire estimates of the macro on IREF2 and of the comparator input
CWREF2 iref2   0     40f
CCMPW  vout    0     {ccmpw}

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* The integrator has no DC feedback, so a bench inductor closes the loop at
* DC in place of RST_INT. VSHIFT places VOUT at VCM + shift.
VSHIFT vout   nshift 0
LDC    nshift sum    {lbreak}

* Middlebrook double injection: VINJ in series, IINJ into the junction, VFWD
* senses the current that enters the OTA input.
VINJ  inj   sum      DC 0 AC 0
IINJ  0     inj      DC 0 AC 0
VFWD  inj   inn      0

.control
set num_threads=1
set units=degrees

set pm_worst  = 999
set gbw_worst = 999
set a0_worst  = 999
set names     = ( out025 out070 out100 out120 )
set shifts    = ( -0.75 -0.3 0 0.2 )

* ----------------------------------------------------------------------------
* One output level at a time
* ----------------------------------------------------------------------------
let index = 1
foreach shift $shifts
  alter vshift dc = $shift

  op
  let idd    = i(viota) * 1e6
  let offset = (v(inn) - v(vcm)) * 1e3
  let vo     = v(vout)
  set vo     = "$&vo"
  set idd    = "$&idd"
  set offset = "$&offset"

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 50 1 1g
  set vplot = $curplot

  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 1 1g

  let tv   = -{$vplot}.v(sum) / {$vplot}.v(inn)
  let ti   = i(vinj) / i(vfwd)
  let t    = (tv * ti - 1) / (2 + tv + ti)
  let tdb  = db(t)
  let tph  = cph(t)
  let adb  = db({$vplot}.v(vout) / ({$vplot}.v(vcm) - {$vplot}.v(inn)))

  let ugf = -1
  let phu = 0
  let a0  = -1
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=ugf
  meas ac a0  find adb at=10

  * the phase may come back wrapped by a turn
  let pm  = 180 + phu - 360 * floor((180 + phu) / 360)
  let gbw = ugf / 1e6
  if ugf < 0
    let pm  = -999
    let gbw = -999
  end

  set name = $names[$&index]
  echo "vout_v_$name = $vo"
  echo "phase_margin_deg_$name = $&pm"
  echo "gbw_mhz_$name = $&gbw"
  echo "dc_gain_db_$name = $&a0"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  if gbw < $gbw_worst
    set gbw_worst = "$&gbw"
  end
  if a0 < $a0_worst
    set a0_worst = "$&a0"
  end
  if $shift = 0
    set idd_nom    = $idd
    set offset_nom = $offset
    * loop gain at the resting output for the datasheet's plot
    set wr_singlescale
    set wr_vecnames
    wrdata ota_loop.txt tdb tph
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Headroom at the resting output
* ----------------------------------------------------------------------------
alter vshift dc = 0
op
* a device that is not found leaves the figure unprinted
let margin1 = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin2 = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin3 = abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin4 = abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin6 = abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let margin7 = abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let margin8 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin9 = abs(@m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin10 = abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let margin11 = abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let margin12 = abs(@m.xota.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let margin13 = abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat])
let margin14 = abs(@m.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let margin15 = abs(@m.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* one expression, so that a device not found leaves no figure
let headroom = min(min(min(margin1, min(margin2, margin3)), min(min(margin4, margin5), min(margin6, margin7))), min(min(min(margin8, margin9), min(margin10, margin11)), min(min(margin12, margin13), min(margin14, margin15)))) * 1e3
set headroom = "$&headroom"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "phase_margin_deg = $pm_worst"
echo "gbw_mhz = $gbw_worst"
echo "dc_gain_db = $a0_worst"
echo "idd_ua = $idd_nom"
echo "offset_mv = $offset_nom"
echo "headroom_mv = $headroom"
.endc
.end
