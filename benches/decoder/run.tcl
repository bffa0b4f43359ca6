#!/usr/bin/env tclsh
# Decoder bench and reset test in Icarus

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]

# Icarus exits with 0 after a "sorry" about a construct that it left out, and still
# writes the image, so its output is searched as well.
proc check_sorry {text what} {
    if {[regexp -nocase -line {^.*sorry.*$} $text line]} {
        error "Icarus left out a construct in $what: $line"
    }
}

# A warning is refused as well, because a decoder input that a bench leaves unconnected
# floats and still compiles.
proc compile {output sources} {
    if {[catch {exec iverilog -g2012 -Wall -o $output {*}$sources 2>@1} message]} {
        error "Icarus failed to compile [file tail $output]: $message"
    }
    if {[catch {check_sorry $message [file tail $output]} problem]} {
        file delete $output
        error $problem
    }
    if {[regexp -nocase -line {^.*warning.*$} $message line]} {
        file delete $output
        error "Icarus warned while compiling [file tail $output]: $line"
    }
}

# vvp stops with a non-zero status on $fatal
proc simulate {image log args} {
    if {[catch {exec vvp -n $image {*}$args > $log 2>@1}]} {
        error "Icarus run [file tail $image] failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    check_sorry $text "the run of [file tail $image]"
    return $text
}

# Exactly one figure line, and as many failure lines as it counts
proc parse_bench {text} {
    set figures [regexp -all -inline -line {^failures=([0-9]+)$} $text]
    if {[llength $figures] != 2} {
        error "bench printed [expr {[llength $figures] / 2}] failures lines, not one"
    }
    set failures [lindex $figures 1]
    set lines [regexp -all -inline -line {^FAIL .*$} $text]
    if {[llength $lines] != $failures} {
        error "bench counts $failures failures but printed [llength $lines]"
    }
    return [list $failures $lines]
}

# Unknown lines and known lines that are not code 0's, each figure with its lines
proc parse_reset {text} {
    set counts {}
    foreach {figure kind} {reset_unknowns unknown reset_mismatches mismatch} {
        set figures [regexp -all -inline -line [format {^%s=([0-9]+)$} $figure] $text]
        if {[llength $figures] != 2} {
            error "reset test printed [expr {[llength $figures] / 2}] $figure lines, not one"
        }
        set count [lindex $figures 1]
        set lines [regexp -all -inline -line [format {^%s rot\[[0-9]+\] .*$} $kind] $text]
        if {[llength $lines] != $count} {
            error "reset test counts $count $kind lines but printed [llength $lines]"
        }
        lappend counts $count $lines
    }
    return $counts
}

proc reset_figures {decoder work} {
    set image [file join $work temra_decoder_reset_tb.vvp]
    compile $image [list $decoder [file join $::bench_dir temra_decoder_reset_tb.sv]]
    return [parse_reset [simulate $image [file join $work reset.log]]]
}

proc bench_failures {decoder model params work} {
    set image [file join $work temra_decoder_tb.vvp]
    compile $image [list $decoder $model [file join $::bench_dir temra_decoder_tb.sv]]
    return [parse_bench [simulate $image [file join $work bench.log] +temra_params=$params]]
}

proc main {arguments} {
    set params [file join $::root tests cases temra_model_tt.params]
    set decoder [file join $::root rtl temra_decoder.sv]
    set model [file join $::root rtl temra_model.sv]
    foreach {option value} $arguments {
        switch -- $option {
            --params {set params [file normalize $value]}
            --decoder {set decoder [file normalize $value]}
            --model {set model [file normalize $value]}
            default {error "unknown option $option"}
        }
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isfile $params]} {
        error "parameter file $params is missing"
    }
    set work [file join [file normalize $::env(SIGNOFF_DIR)] decoder]
    file delete -force $work
    file mkdir $work

    lassign [bench_failures $decoder $model $params $work] failures lines
    lassign [reset_figures $decoder $work] unknowns unknown_lines mismatches mismatch_lines

    foreach line [concat $lines $unknown_lines $mismatch_lines] {
        puts $line
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
    puts "reset_mismatches = $mismatches"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "decoder: $message"
        exit 1
    }
}
