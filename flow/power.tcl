set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/sequencer/sequencer_syn.v

proc fail {message} {
    puts stderr "power: $message"
    exit 1
}

if {[catch {
    read_liberty $liberty
    read_verilog $netlist
    link_design sequencer

    # 16 MHz, 1 ns edges, 10 fF on every output
    create_clock -name clk -period 62.5 [get_ports clk]
    set_propagated_clock [all_clocks]
    set_input_transition 1.0 [all_inputs]
    set_load 0.010 [all_outputs]

    # awake: pd static low, one comparator decision a clock
    set_case_analysis 0 [get_ports pd]
    set_power_activity -input_ports [get_ports pd] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports {dec_p dec_n}] -activity 1 -duty 0.5 -clock clk

    # The clock gates' enables decode the frame counter, in which OpenSTA finds no activity of
    # its own, so that it would take every gate as closed. They are stated from the schedule of
    # steady conversion, in transitions a clock cycle: the wake and search gates stay closed;
    # data's gate opens for one cycle in 16, and each weight's for two (its clear in cycle 0,
    # its decision in a later one), each opening a pulse of one cycle; the comparator's gate
    # opens for the ten cycles of the decisions.
    set gates 0
    foreach cell [get_cells *] {
        if {[get_property $cell ref_name] ne "sky130_fd_sc_hd__dlclkp_1"} continue
        set name [get_full_name $cell]
        set gate [get_pins -of_objects $cell -filter "lib_pin_name == GATE"]
        if {[regexp {^(wake|search)_gate\.} $name]} {
            set_power_activity -pins $gate -activity 0 -duty 0 -clock clk
        } elseif {[regexp {^comparator_gate\.} $name]} {
            set_power_activity -pins $gate -activity [expr {2 / 16.0}] -duty [expr {10 / 16.0}] -clock clk
        } elseif {[regexp {^data_gate\.} $name]} {
            set_power_activity -pins $gate -activity [expr {2 / 16.0}] -duty [expr {1 / 16.0}] -clock clk
        } elseif {[regexp {^weight\[[0-8]\]\.gate\.} $name]} {
            set_power_activity -pins $gate -activity [expr {4 / 16.0}] -duty [expr {2 / 16.0}] -clock clk
        } else {
            error "clock gate $name has no stated enable activity"
        }
        incr gates
    }
    if {$gates != 13} {
        error "expected 13 clock gates, found $gates"
    }

    with_output_to_variable report { report_power -digits 6 }
} message]} {
    fail $message
}

puts $report

# total row: internal, switching, leakage, total in watts, then percent
set total ""
foreach line [split $report "\n"] {
    if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage watts]} {
        set total $watts
    }
}
if {$total eq "" || ![string is double -strict $total]} {
    fail "no total in report_power"
}
puts [format "sequencer_uw = %.3f" [expr {$total * 1e6}]]
exit 0
