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
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set deck [file join $folder conv_trim.sp]
    set channel [open $deck w]
    puts $channel "* Temra conversion gain at code 0, trim word $word"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts -nonewline $channel [deck_text [file join $root benches conv.sp] $folder]
    puts $channel ".param trim=$word"
    puts $channel ".temp [setting SIGNOFF_TEMP]"
    puts $channel ".param vdd=$vdd"
    puts $channel ".end"
    close $channel

    set table [run_ngspice $folder $deck conv.txt]
    check_supply $table $vdd
    set figures [temra::measure::conv $table --lo [file join $folder conv_lo.txt]]
    dict for {name value} $figures {
        puts "$name = [format %.4f $value]"
    }
} message]} {
    puts "Error: $message"
    exit 1
}
