ota_ac integrator loop gain
* ============================================================================
* ota_ac.sp   integrator loop gain with converter loads
* ============================================================================
* vdd comes from the corner header and is not set here.

.param vcm    = 1.0
.param rvcm   = 1k
.param csw    = 100f
.param ccmp   = 50f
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

* switch junctions on SUM
CSW   sum   0        {csw}
* comparator input, a first-cut figure, and its wire estimate
CCMP  vout  0        {ccmp}
CCMPW vout  0        {ccmpw}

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

  let pm  = 180 + phu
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
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Headroom at the resting output
* ----------------------------------------------------------------------------
alter vshift dc = 0
op
let margin = vector(7)
let margin[0] = abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin[1] = abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin[2] = abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[3] = abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[4] = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[5] = abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let margin[6] = abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let headroom = vecmin(margin) * 1e3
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
