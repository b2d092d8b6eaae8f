source /opt/signoff/sdc.tcl

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

proc gate_inputs {output} {
    get_pins -of_objects [get_cells -of_objects $output] -filter "direction == input"
}

proc net_name {pin} {
    get_full_name [get_nets -of_objects $pin]
}

# clocks
create_clock -name clk -period 100 [get_ports clk]

# Each hit is timed as a 50 ns pulse every 3 us, the shortest time over threshold that the logic
# is meant to count. hit_h sits inside hit_l, because a pulse crosses the upper threshold only
# between its two crossings of the lower one.
create_clock -name hit_l -period 3000 -waveform {0 50} [get_ports hit_l]
create_clock -name hit_h -period 3000 -waveform {10 40} [get_ports hit_h]

# acknowledge_clock is hit_l held high while the window is closed
set acknowledge_pin [get_pins -of_objects [get_nets acknowledge_clock] -filter "direction == output"]
create_generated_clock -name acknowledge -combinational -source [get_ports hit_l] \
    -master_clock hit_l $acknowledge_pin

# The strobe rises when count_request toggles on a falling hit_l and falls when
# count_acknowledge follows on the next rise. Its source is count_request's clock pin, because
# through the exclusive-or the acknowledge branch would pass for the rising edge too.
set strobe_gate [get_cells -of_objects [get_pins -of_objects [get_nets count_acknowledge] -filter "direction == input"]]
set strobe_pin [get_pins -of_objects $strobe_gate -filter "direction == output"]
set request_cell [get_cells -of_objects [get_pins -of_objects [get_nets count_request] -filter "direction == output"]]
set request_clock_pin [get_pins [get_full_name $request_cell]/CLK]
if {[llength $strobe_pin] != 1 || [llength $request_clock_pin] != 1} { error "strobe not found" }
create_generated_clock -name strobe -source $request_clock_pin -master_clock hit_l \
    -divide_by 1 -invert $strobe_pin

set count_pin [get_pins -of_objects [get_nets count_clock] -filter "direction == output"]
set strobe_clocks [get_clocks strobe]
if {$tree_built} {
    # The count register is clocked by the strobe while counting and by the gated clk while
    # shifting. pd keeps shift_enable low in the one mode and the window closed in the other, so
    # the two are split at the gate output and never timed against each other. They are created
    # only once the tree is built, because two clocks on one pin stop the tree builder.
    create_generated_clock -name count_shift -combinational -source [get_ports clk] \
        -master_clock clk -add $count_pin
    create_generated_clock -name count_strobe -combinational -source $strobe_pin \
        -master_clock strobe -add $count_pin
    set_clock_groups -physically_exclusive -group count_shift -group count_strobe
    set strobe_clocks [get_clocks {strobe count_strobe}]
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n pd read sin}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# shift clock gate
# The shift clock is gated by a latch and a plain gate, on which no gating check is inferred.
# A data check stands in for it: shift_enable must settle between the falling clk that opens
# the latch and the next rising one. A data check is a same-edge check, so the setup moves on
# one cycle and the hold back to the opening edge.
set enable_pin [get_pins -of_objects [get_nets shift_enable] -filter "direction == input"]
set shift_pin {}
foreach pin [gate_inputs $count_pin] {
    if {[net_name $pin] ne [net_name $strobe_pin] && [net_name $pin] ne "shift_enable"} {
        lappend shift_pin $pin
    }
}
if {[llength $enable_pin] != 1 || [llength $shift_pin] != 1} { error "shift clock gate not found" }
set_data_check -rise_from $shift_pin -to $enable_pin -setup 0
set_data_check -fall_from $shift_pin -to $enable_pin -hold 0
set_multicycle_path 1 -setup -through $enable_pin
set_multicycle_path -1 -hold -through $enable_pin

# crossings
# window_open, rst_n and pd reach the hit registers at any phase of a hit, and the count leaves
# on ports read with clk. Each of these crossings is bounded to 10 ns of data path, well inside
# a 50 ns hit, in place of a clock relation, and has no hold check.
set hit_clocks [concat [get_clocks {hit_l hit_h acknowledge}] $strobe_clocks]
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk] -to $hit_clocks
set_false_path -hold -from [get_clocks clk] -to $hit_clocks
set_max_delay 10 -ignore_clock_latency -from $strobe_clocks -to [get_clocks clk]
set_false_path -hold -from $strobe_clocks -to [get_clocks clk]

# window_open also gates the acknowledge clock, and its fall makes an acknowledge edge of its
# own. Its input to that gate gets the same bound as an internal endpoint. OpenSTA warns that
# the pin is no valid endpoint, and bounds it all the same.
set window_pin {}
foreach pin [gate_inputs $acknowledge_pin] {
    if {![sta::is_clock $pin]} { lappend window_pin $pin }
}
if {[llength $window_pin] != 1} { error "acknowledge clock gate not found" }
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk] -to $window_pin
