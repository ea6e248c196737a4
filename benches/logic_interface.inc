* ============================================================================
* logic_interface.inc   kit cells between the sequencer and the macro
* ============================================================================
* Included by the conversion decks. The sequencer's outputs are registered by
* the kit's own flops on CLK, so clock-to-output, edges and drive follow the
* corner's models. The Verilog sequencer runs on a copy of CLK that is
* clk_advance ahead of it, and hands its outputs to these flops as D.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The advance must exceed the flop's setup time at every corner. The sequencer
* samples CMP that much before CLK rises, which shortens the comparator's
* time to decide by the same amount.
.param clk_advance = 1n

* ----------------------------------------------------------------------------
* Bridges and sequencer delay
* ----------------------------------------------------------------------------
* These only carry D to the kit flops, well inside the advance, so their edges
* and the co-simulation delay do not reach the macro.
.model to_logic  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model to_flop   dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.1n t_fall=0.1n
.model to_flop_1 dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=0.1n t_fall=0.1n

* ----------------------------------------------------------------------------
* Output flop
* ----------------------------------------------------------------------------
* The slave latch starts in state (0 or VDDD), the sequencer's reset value,
* so the operating point never finds a flop halfway or with a stray enable
* (a closed precharge switch at the operating point would move the cell).
.subckt enable_flop CLK D Q VDDD VSS state=0
XFLOP CLK D VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfxtp_1
.ic v(xflop.a_891_413#)={state}
.ends enable_flop

* ----------------------------------------------------------------------------
* Buffered output
* ----------------------------------------------------------------------------
* WE_PRE is a gate of RST_N and TEST, not a flop, so a small kit
* buffer drives it. The same buffer holds an enable that stays at one level
* all through a bench, where a flop would only add devices to every time
* step.
.subckt enable_gate A X VDDD VSS
XBUF A VSS VSS VDDD VDDD X sky130_fd_sc_hd__buf_1
.ends enable_gate

* ----------------------------------------------------------------------------
* CMP input flop
* ----------------------------------------------------------------------------
* The sequencer's first CMP flop, present as the load on CMP; its output is
* left open because the Verilog reads CMP through its own bridge.
.subckt cmp_flop CLK D VDDD VSS
XFLOP CLK D VSS VSS VDDD VDDD Q sky130_fd_sc_hd__dfxtp_1
.ic v(xflop.a_891_413#)=0
.ends cmp_flop
