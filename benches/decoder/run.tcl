#!/usr/bin/env tclsh
# Decoder bench and reset test in Icarus

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]

proc compile {output sources} {
    if {[catch {exec iverilog -g2012 -o $output {*}$sources 2>@1} message]} {
        error "Icarus failed to compile [file tail $output]: $message"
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

proc parse_reset {text} {
    set figures [regexp -all -inline -line {^reset_unknowns=([0-9]+)$} $text]
    if {[llength $figures] != 2} {
        error "reset test printed [expr {[llength $figures] / 2}] reset_unknowns lines, not one"
    }
    set unknowns [lindex $figures 1]
    set lines [regexp -all -inline -line {^unknown rot\[[0-9]+\] .*$} $text]
    if {[llength $lines] != $unknowns} {
        error "reset test counts $unknowns unknown lines but printed [llength $lines]"
    }
    return $unknowns
}

proc reset_unknowns {decoder work} {
    set image [file join $work temra_decoder_reset_tb.vvp]
    compile $image [list $decoder [file join $::bench_dir temra_decoder_reset_tb.sv]]
    return [parse_reset [simulate $image [file join $work reset.log]]]
}

proc bench_failures {decoder params work} {
    set image [file join $work temra_decoder_tb.vvp]
    compile $image [list $decoder [file join $::root rtl temra_model.sv] \
        [file join $::bench_dir temra_decoder_tb.sv]]
    return [parse_bench [simulate $image [file join $work bench.log] +temra_params=$params]]
}

proc main {arguments} {
    set params [file join $::root tests cases temra_model_tt.params]
    set decoder [file join $::root rtl temra_decoder.sv]
    foreach {option value} $arguments {
        switch -- $option {
            --params {set params [file normalize $value]}
            --decoder {set decoder [file normalize $value]}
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

    lassign [bench_failures $decoder $params $work] failures lines
    set unknowns [reset_unknowns $decoder $work]

    foreach line $lines {
        puts $line
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "decoder: $message"
        exit 1
    }
}
