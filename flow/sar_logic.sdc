# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# INPUTS
set_input_transition 2.0 [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]

# The comparator fires on the falling edge and its latch holds the decision within
# 10 ns. The extra 10 ns cover clk_cmp's own gate and wire. cmp never changes before
# the falling edge, so its earliest arrival is the edge itself.
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# en is asynchronous. Its release is sampled by the two-stage synchroniser, and it
# gates the outputs only to hold their sleep levels, so every path from it is cut.
set_false_path -from [get_ports en]

# OUTPUTS
# Every output is held to 100 ns after the edge that launches it, which leaves the
# core 400 ns of each half cycle to settle. clk_cmp is timed the same way, as a
# path from the clk port through its gate.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 400 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]

# CLK_CMP GATE
# clk_cmp is clk gated by tracking in one AND gate that feeds only a port, and OpenSTA
# infers no clock gating check there. The check is set on the gate's own pins instead:
# every other input may change only while the gate's clock input is low. The multicycle
# pair moves the data check from its default zero-cycle edges to the edges it guards.
# The timer warns that the gate's pins are no endpoints (STA-1551), but applies the pair.
proc port_driver_gate {port} {
    set driver [get_pins -of_objects [get_nets $port] -filter "direction==output"]
    while {[llength [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction==input"]] == 1} {
        set input [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction==input"]
        set driver [get_pins -of_objects [get_nets -of_objects $input] -filter "direction==output"]
    }
    return $driver
}

set gate_output [port_driver_gate clk_cmp]
set gate_cell [get_cells -of_objects $gate_output]
set function [[$gate_output liberty_port] function]
if {![regexp {^[()A-Z0-9*]+$} $function]} {
    error "clk_cmp is driven by [get_full_name $gate_cell] with $function, not an AND gate"
}
set gate_clock {}
set gate_enables {}
foreach pin [get_pins -of_objects $gate_cell -filter "direction==input"] {
    if {[llength [get_property $pin clocks]]} {
        lappend gate_clock $pin
    } else {
        lappend gate_enables $pin
    }
}
if {[llength $gate_clock] != 1} {
    error "clk_cmp gate [get_full_name $gate_cell] has [llength $gate_clock] clock inputs"
}
foreach pin $gate_enables {
    set_data_check -rise_from $gate_clock -to $pin -setup 0
    set_data_check -fall_from $gate_clock -to $pin -hold 0
}
set_multicycle_path -setup 1 -to $gate_enables
set_multicycle_path -hold -1 -to $gate_enables
