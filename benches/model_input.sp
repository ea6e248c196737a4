model_input input transfer and offset for the model
* ============================================================================
* model_input.sp   input transfer and offset for the model
* ============================================================================
* The cell current runs through the regulated cascode and its steering
* switch into SUM, which VSUM holds at VCM and reads. The deck sweeps the cell
* current over the range and fits ICELL = gain I(WE) + offset.

VDDA vdda 0 {vdd}
IBIAS vdda ibias 10u
XBIAS ibias vbn vcasn vdda 0 bias

ICELLSRC 0 we 1u
CCELL we 0 100n
VVWE vwe_src 0 1.3
RVWE vwe_src vwe 100
VPRE pre_src 0 0
RPRE pre_src we_pre 1k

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

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
dc ICELLSRC 0.25u 2u 0.25u
let i_sum = i(vsum)
let points = length(i_sum)
let in_gain = (i_sum[points - 1] - i_sum[0]) / (2u - 0.25u)
let in_offset = i_sum[0] - in_gain * 0.25u
let current = 0.25u * (vector(points) + 1)
let fit = in_offset + in_gain * current
let in_residual = maximum(abs(i_sum - fit))
echo "in_gain = $&in_gain"
echo "in_offset_a = $&in_offset"
echo "in_residual_a = $&in_residual"
.endc
.end
