read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

proc slack {side} {
    set value [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($value) > 1e6} { error "no constrained path for $side slack" }
    return $value
}

# leakage and registers
if {$::env(CORNER) eq "typical"} {
    sta::with_output_to_variable power { report_power -digits 6 }
    puts $power
    if {![regexp -line {^Total\s+\S+\s+\S+\s+(\S+)} $power -> leakage]} { error "no leakage in report_power" }
    puts [format "leakage_nw = %.3f" [expr {$leakage * 1e9}]]
    puts "sequential_cells = [llength [all_registers]]"
    exit
}

# timing
report_clock_properties
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts [format "setup_slack_ns = %.3f" [slack max]]
puts [format "hold_slack_ns = %.3f" [slack min]]
