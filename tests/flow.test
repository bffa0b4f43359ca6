# tcltest cases for the report parsing of the decoder's flow script

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow run.tcl]
set cases [file join $here cases flow]

proc slacks_of {name} {
    set slacks [parse_timing [read_report [file join $::cases $name]]]
    return [list [worst_slack $slacks setup] [worst_slack $slacks hold]]
}

# known answers

# Setup is worst at cold in the clk group (4.712, the second corner) and hold is worst at
# slow in the asynchronous group (removal, 1.437, the first corner), not at fast (1.784).
test timing-1 {worst over groups and corners} -body {
    slacks_of timing.rpt
} -result {4.712 1.437}

# the other order: setup worst at slow, hold worst at cold
test timing-2 {worst at the first slow corner} -body {
    slacks_of timing_slow_worst.rpt
} -result {3.918 0.842}

# The same picks with the worst at fast, and a negative slack kept negative
test timing-3 {worst at the fast corner} -body {
    slacks_of timing_fast_worst.rpt
} -result {-0.250 0.031}

test timing-4 {worst slack of either order} -body {
    list [worst_slack {{setup slow} {1.5 2.5} {setup cold} 0.5} setup] \
        [worst_slack {{setup slow} 0.5 {setup cold} {1.5 2.5}} setup]
} -result {0.5 0.5}

test timing-5 {worst slack at one corner} -body {
    set slacks [parse_timing [read_report [file join $cases timing.rpt]]]
    lmap corner {slow cold fast} {worst_slack $slacks setup $corner}
} -result {5.273 4.712 7.126}

test route-1 {last router count plus antenna nets after it} -body {
    parse_route [read_report [file join $cases route.log]]
} -result {route 3 antenna 2}

# bad input

test bad-1 {missing report} -body {
    read_report [file join $cases no_such.rpt]
} -returnCodes error -match glob -result {report * is missing}

test bad-2 {a check with no paths} -body {
    slacks_of timing_no_fast_hold.rpt
} -returnCodes error -match glob -result {unparsed timing line: No paths found.}

test bad-3 {slack line with a trailing word} -body {
    slacks_of timing_garbled.rpt
} -returnCodes error -match glob -result {unparsed timing line: clk *5.273 (MET)}

test bad-4 {check missing at one corner} -body {
    parse_timing "corner slow setup\nclk 1.0\ncorner slow hold\nclk 1.0\ncorner cold setup\nclk 1.0\ncorner cold hold\nclk 1.0\ncorner fast setup\nclk 1.0\n"
} -returnCodes error -result {no hold slack at fast}

# the report of a session that timed only the hot slow library and the fast one
test bad-8 {cold corner missing} -body {
    slacks_of timing_no_cold.rpt
} -returnCodes error -result {no setup slack at cold}

test bad-9 {a corner that the flow does not time} -body {
    parse_timing "corner typical setup\nclk 1.0\n"
} -returnCodes error -result {unparsed timing line: corner typical setup}

test bad-5 {corner given twice} -body {
    parse_timing "corner slow setup\nclk 1.0\ncorner slow setup\nclk 2.0\n"
} -returnCodes error -result {setup at slow given twice}

test bad-6 {antenna check only before detailed routing} -body {
    parse_route [read_report [file join $cases route_antenna_before.log]]
} -returnCodes error -result {no antenna check after detailed routing}

test bad-7 {no router count} -body {
    parse_route "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -result {no detailed-route violation count}

# derate in the final constraints

test derate-1 {both factors as write_sdc gives them} -body {
    check_derate [read_report [file join $cases final.sdc]]
} -result {}

test derate-2 {late derate lost} -body {
    check_derate [read_report [file join $cases final_no_late_derate.sdc]]
} -returnCodes error -result {0 late derate lines in the final constraints, not one}

test derate-3 {early derate eased} -body {
    check_derate [read_report [file join $cases final_derate_eased.sdc]]
} -returnCodes error -result {early derate 1.0000 in the final constraints, not 0.95}

test derate-4 {factors exchanged} -body {
    check_derate "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
} -returnCodes error -result {early derate 1.0500 in the final constraints, not 0.95}

test derate-5 {a derate for cell delays alone} -body {
    check_derate [read_report [file join $cases final_derate_split.sdc]]
} -returnCodes error -result {derate line not understood: set_timing_derate -cell_delay -early 1.0000}

test derate-6 {an early derate given twice} -body {
    check_derate "set_timing_derate -early 0.9500\nset_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n"
} -returnCodes error -result {2 early derate lines in the final constraints, not one}

test derate-7 {garbled factor} -body {
    check_derate "set_timing_derate -early 0.9.5\nset_timing_derate -late 1.0500\n"
} -returnCodes error -result {derate line not understood: set_timing_derate -early 0.9.5}

# inputs timed

# the port lines of 6_final.v
set netlist_ports " input clk;\n input en;\n input mute;\n input rst_n;\n input \[3:0\] code;\n output \[63:0\] rot;\n"

test inputs-1 {one name a bit, the bus from its top} -body {
    input_ports $netlist_ports
} -result {clk en mute rst_n {code[3]} {code[2]} {code[1]} {code[0]}}

test inputs-2 {no input in the netlist} -body {
    input_ports " output \[63:0\] rot;\n"
} -returnCodes error -result {no input ports in the routed netlist}

test inputs-3 {the clock needs nothing, code[0] has both lines} -body {
    check_inputs [read_report [file join $cases final.sdc]] {clk {code[0]}}
} -result {}

# An input left out of constraint.sdc leaves no line in the final constraints.
test inputs-4 {an input with no input delay} -body {
    check_inputs [read_report [file join $cases final.sdc]] {clk {code[0]} en}
} -returnCodes error -result {input en: 0 set_input_delay lines on clk in the final constraints, not one}

# code[1] must not be taken for code[10], nor a delay on another clock for one on clk.
test inputs-5 {a delay on another clock, and a longer bit name} -body {
    check_inputs [join {
        "set_input_delay 2.0000 -clock \[get_clocks {clk}\] -add_delay \[get_ports {code\[10\]}\]"
        "set_input_delay 2.0000 -clock \[get_clocks {spare}\] -add_delay \[get_ports {code\[1\]}\]"
        "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} \[get_ports {code\[1\]}\]"
    } \n] {{code[1]}}
} -returnCodes error -result {input code[1]: 0 set_input_delay lines on clk in the final constraints, not one}

test inputs-6 {an input with no driving cell} -body {
    check_inputs "set_input_delay 2.0000 -clock \[get_clocks {clk}\] -add_delay \[get_ports {mute}\]\n" mute
} -returnCodes error -result {input mute: 0 set_driving_cell lines in the final constraints, not one}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
