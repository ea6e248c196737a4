* ============================================================================
* channel.inc   one converter with its cell and bench sources
* ============================================================================
* Each converter starts from its own operating point at a constant cell
* current, because the input hands a current step to ICELL only after about
* 5 kOhm x C_CELL. The deck sets ccell.

.subckt channel VDDA BENCH CLK CMP INT_EN TST_EN REF_EN RST_INT WE_PRE icell=1u itest=1u

* cell: current into WE with its capacitance, through an ammeter
ICELL 0    cell {icell}
CCELL cell 0    {ccell}
VAWE  cell we   0

* pin voltages through their source resistance
VVWE vwe_src 0 1.3
RVWE vwe_src vwe 1k
VVCM vcm_src 0 1.0
RVCM vcm_src vcm 100

* Bench currents from a rail of their own, so that VDDA carries only the
* macro's current. IREF and ITEST come from identical 2 GOhm sources.
IIREF  BENCH iref  1u
RIREF  BENCH iref  2G
IITEST BENCH itest {itest}
RITEST BENCH itest 2G
IIBIAS BENCH ibias 10u
RIBIAS BENCH ibias 100meg

XDUT we vwe vcm iref itest ibias CLK CMP INT_EN TST_EN REF_EN RST_INT WE_PRE VDDA 0 dualslope
.ends channel
