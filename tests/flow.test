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

# Setup is worst at slow in the clk group (5.273) and hold is worst at slow in the
# asynchronous group (removal, 1.437), not at fast (1.784).
test timing-1 {worst over groups and corners} -body {
    slacks_of timing.rpt
} -result {5.273 1.437}

# The same picks with the worst at fast, and a negative slack kept negative
test timing-2 {worst at the fast corner} -body {
    slacks_of timing_fast_worst.rpt
} -result {-0.250 0.031}

test timing-3 {worst slack of either order} -body {
    list [worst_slack {{setup slow} {1.5 2.5} {setup fast} 0.5} setup] \
        [worst_slack {{setup slow} 0.5 {setup fast} {1.5 2.5}} setup]
} -result {0.5 0.5}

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

test bad-4 {corner missing} -body {
    parse_timing "corner slow setup\nclk 1.0\ncorner slow hold\nclk 1.0\ncorner fast setup\nclk 1.0\n"
} -returnCodes error -result {no hold slack at fast}

test bad-5 {corner given twice} -body {
    parse_timing "corner slow setup\nclk 1.0\ncorner slow setup\nclk 2.0\n"
} -returnCodes error -result {setup at slow given twice}

test bad-6 {antenna check only before detailed routing} -body {
    parse_route [read_report [file join $cases route_antenna_before.log]]
} -returnCodes error -result {no antenna check after detailed routing}

test bad-7 {no router count} -body {
    parse_route "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -result {no detailed-route violation count}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
