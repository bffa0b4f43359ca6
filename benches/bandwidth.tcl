#!/usr/bin/env tclsh
# Temra bandwidth trim search, run by signoff as a command bench from the project's root

set root [pwd]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_trim.tcl]

# The tester's two readings, at the ends of the bank
set reading_words {0 15}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

# A project deck as one text: its project includes read in, $ROOT filled, the deck's title and
# .end dropped. The decoder's compiled file is linked into the run folder, because ngspice
# lowers the case of the path it is given.
proc deck_text {path folder {title 1}} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set text {}
    foreach line [lrange $lines $title end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]} {
            append text [deck_text [file join [file dirname $path] $name] $folder 0]
            continue
        }
        set line [string map [list {$ROOT} $::root] $line]
        if {[regexp {sim_args=\["([^"]+)"\]} $line -> compiled]} {
            file delete [file join $folder decoder.vvp]
            file link -symbolic [file join $folder decoder.vvp] $compiled
            set line [string map [list $compiled ./decoder.vvp] $line]
        }
        append text $line \n
    }
    return $text
}

# One run of the response deck at a trim word. The last .temp and .param win, so both are set
# after the deck: room conditions for a reading, the corner's own for the held word. The
# deck's bench defaults would otherwise hold the supply at 1.8 V at every corner.
proc response {word room} {
    set folder [setting SIGNOFF_DIR]
    set tag [expr {$room ? "room_$word" : "corner_$word"}]
    set deck [file join $folder bandwidth_$tag.sp]
    set log [file join $folder bandwidth_$tag.log]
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
    }
    puts $channel ".end"
    close $channel

    file delete [file join $folder bandwidth.txt]
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck >& $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^\s*(?:Error|ERROR|Fatal|FATAL)\M.*$|^.*(?:Timestep too small|Unable to open input file|mismatched XSPICE/co-simulator).*$} $output]
    if {$status || [llength $errors] > 0 || ![file exists [file join $folder bandwidth.txt]]} {
        set reason [expr {[llength $errors] ? [string trim [lindex $errors 0]] : "no bandwidth.txt"}]
        return -code error "ngspice failed on $deck: $reason; see $log"
    }
    file rename -force [file join $folder bandwidth.txt] [file join $folder bandwidth_$tag.txt]
    set vdd [expr {$room ? 1.8 : [setting SIGNOFF_VDD]}]

    # supply as intended
    set wave [temra::measure::read_wave [file join $folder bandwidth_$tag.txt] v(vdd)]
    set supply [lindex [temra::measure::column $wave v(vdd)] end]
    if {abs($supply - $vdd) > 1e-3} {
        return -code error "$deck ran at $supply V, not at $vdd V"
    }
    return [dict get [temra::measure::bandwidth [file join $folder bandwidth_$tag.txt] --vdd $vdd] bw_mhz]
}

if {[catch {
    # readings at room conditions
    set readings {}
    foreach word $reading_words {
        set bandwidth [response $word 1]
        puts "bw_word${word}_mhz = [format %.4f $bandwidth]"
        lappend readings $word [expr {$bandwidth * 1e6}]
    }

    # trim word, then the corner
    lassign [temra::trim::solve {*}$readings] word clamped
    puts "trim_code = $word"
    puts "trim_clamped = $clamped"
    puts "bw_mhz = [format %.4f [response $word 0]]"
} message]} {
    puts "Error: $message"
    exit 1
}
