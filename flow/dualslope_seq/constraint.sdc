# ============================================================================
# constraint.sdc   sequencer timing at 40 MHz
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 25.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Drives and loads
# ----------------------------------------------------------------------------
# The switch controls drive the macro's driver gates across its edge, and
# the results drive nearby chip logic.

set switch_controls [get_ports {int_en tst_en ref_en rst_int}]
set results         [get_ports {dout[*] done ovr}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start test cmp}]
set_load 0.020 $switch_controls
set_load 0.020 [get_ports we_pre]
set_load 0.010 $results

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The comparator latches on the falling edge and decides within 10 ns, so
# CMP changes from 12.5 to 22.5 ns after the rising edge. The switch
# controls must settle within 5 ns of the edge, and the results give the
# chip logic half a period.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -min 12.5 [get_ports cmp]
set_input_delay {*}$outside -max 22.5 [get_ports cmp]

set_output_delay {*}$outside -min 0.0 $switch_controls
set_output_delay {*}$outside -max [expr {$period - 5.0}] $switch_controls
set_output_delay {*}$outside -min 0.0 $results
set_output_delay {*}$outside -max [expr {$period / 2}] $results

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# RST_N, START and TEST are free of CLK and land only on two-flop
# synchronisers (RST_N also on their resets). Their zero input delay only
# gives the timer a start, and a 5 ns bound with no hold check replaces
# the clocked checks. WE_PRE is a gate of RST_N and TEST alone and gets
# the same bound from pin to pin.

set asynchronous [get_ports {rst_n start test}]
set_input_delay {*}$outside 0.0 $asynchronous
set_output_delay {*}$outside 0.0 [get_ports we_pre]

set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
