#!/usr/bin/env tclsh
# Temra conversion gain at the trim word chosen for the corner's process, a command bench

set root [pwd]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_trim.tcl]
source [file join $root tcl temra_bench.tcl]

if {[catch {
    # readings at room conditions and the trim word
    set word [trimmed_word]

    # conv deck at the corner, at that word
    set table [run_deck conv_trim "conversion gain at code 0, trim word $word" conv.sp conv.txt \
        [list ".param trim=$word" {*}[corner_lines]]]
    check_supply $table [setting SIGNOFF_VDD]
    set figures [temra::measure::conv $table --lo [file join [file dirname $table] conv_lo.txt]]
    dict for {name value} $figures {
        puts "$name = [format %.4f $value]"
    }
} message]} {
    puts "Error: $message"
    exit 1
}
