#!/usr/bin/env tclsh
# Temra bandwidth trim search, run by signoff as a command bench from the project's root

set root [pwd]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_trim.tcl]
source [file join $root tcl temra_bench.tcl]

if {[catch {
    # readings at room conditions, trim word, then the corner at codes 0 and 2
    set word [trimmed_word]
    set figures [bandwidth_response $word 0]
    foreach name {bw_mhz bw_code0_mhz bw_code2_mhz} {
        puts "$name = [format %.4f [dict get $figures $name]]"
    }
} message]} {
    puts "Error: $message"
    exit 1
}
