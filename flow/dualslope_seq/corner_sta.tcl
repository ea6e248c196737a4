# ============================================================================
# corner_sta.tcl   routed timing at one corner
# ============================================================================

read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The extraction leaves out outputs that drive nothing (tie, dummy clock
# loads, unused adder sums), so only a driver with loads counts.

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation

set missing 0
foreach line [split $annotation "\n"] {
    if {![regexp {^ (\S+)$} $line -> name]} continue
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
        puts "loaded and unannotated: $name"
        incr missing
    }
}
puts "unannotated loaded drivers $missing"

# ----------------------------------------------------------------------------
# Paths and checks
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_check_types -max_slew -max_capacitance -max_fanout -violators

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
