#!/usr/bin/env tclsh
# Temra bandwidth trim search, run by signoff as a command bench from the project's root

set root [pwd]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_trim.tcl]
source [file join $root tcl temra_bench.tcl]

# The tester's two readings, at the ends of the bank
set reading_words {0 15}

# One run of the response deck at a trim word. The readings hold code 0 at room conditions,
# and the run at the corner steps code 0 then code 2 at the corner's own. The last .temp and
# .param win, so both are set after the deck, whose bench defaults would otherwise hold the
# supply at 1.8 V at every corner. Returns the measured figures.
proc response {word room} {
    set folder [setting SIGNOFF_DIR]
    set tag [expr {$room ? "room_$word" : "corner_$word"}]
    set deck [file join $folder bandwidth_$tag.sp]
    set channel [open $deck w]
    puts $channel "* Temra baseband response, trim word $word[expr {$room ? {, 27 C and 1.8 V} : {}}]"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts -nonewline $channel [deck_text [file join $::root benches bandwidth.sp] $folder]
    puts $channel ".param trim=$word"
    if {$room} {
        puts $channel ".temp 27"
        puts $channel ".param vdd=1.8"
    } else {
        puts $channel ".temp [setting SIGNOFF_TEMP]"
        puts $channel ".param vdd=[setting SIGNOFF_VDD]"
        puts $channel ".param t_step=80n code_step=2 t_run=160n"
    }
    puts $channel ".end"
    close $channel

    set table [run_ngspice $folder $deck bandwidth.txt]
    file rename -force $table [file join $folder bandwidth_$tag.txt]
    set vdd [expr {$room ? 1.8 : [setting SIGNOFF_VDD]}]
    check_supply [file join $folder bandwidth_$tag.txt] $vdd
    set codes [expr {$room ? 0 : {0 2}}]
    return [temra::measure::bandwidth [file join $folder bandwidth_$tag.txt] --vdd $vdd --codes $codes]
}

if {[catch {
    # readings at room conditions
    set readings {}
    foreach word $reading_words {
        set bandwidth [dict get [response $word 1] bw_mhz]
        puts "bw_word${word}_mhz = [format %.4f $bandwidth]"
        lappend readings $word [expr {$bandwidth * 1e6}]
    }

    # trim word, then the corner at codes 0 and 2
    lassign [temra::trim::solve {*}$readings] word clamped
    puts "trim_code = $word"
    puts "trim_clamped = $clamped"
    set figures [response $word 0]
    foreach name {bw_mhz bw_code0_mhz bw_code2_mhz} {
        puts "$name = [format %.4f [dict get $figures $name]]"
    }
} message]} {
    puts "Error: $message"
    exit 1
}
