#!/usr/bin/env tclsh
# Temra figures from ngspice waveform files

package require Tcl 8.6

namespace eval temra::measure {
    variable v_inc 0.01
    variable tone 10e6
    variable second_tone 40e6
    variable reference_ohm 50.0

    # tone figures, after a code step
    variable settling 25e-9
    variable window 50e-9

    # The bandwidth bench reads word 15 at fast_hot, a 28 MHz pole, which needs 5 ns more.
    variable bandwidth_settling 30e-9

    # S11, tone 25 MHz below the LO
    variable s11_settling 15e-9
    variable s11_window 20e-9
    variable s11_offset 25e6

    # Fourier windows of whole periods, for iip3 and the agreement check
    variable fourier_window 100e-9
    variable s11_fourier_window 40e-9

    # Wake-up band about a node's final waveform. That waveform is fitted over the last window
    # of the run, and a level that moves by more than a fifth of the band from the window
    # before is not final yet.
    variable wake_band 0.01
    variable wake_drift 0.002

    # A code run shorter than this is a bridge edge, not a setting, and its samples count as
    # settling time of the code that follows.
    variable glitch 1e-9

    # noise figure at the standard source temperature
    variable boltzmann 1.380649e-23
    variable noise_kelvin 290.0
    variable reference_tolerance 0.005

    # LO lines between the driver and the array, and the switches' threshold
    variable lo_columns {v(xcore.lod_0) v(xcore.lod_1) v(xcore.lod_2) v(xcore.lod_3)}
    variable lo_threshold 0.45

    variable steps {{16 0} {11 5} {8 8} {5 11}}
    variable bb_columns {v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)}
    variable code_columns {v(code_0) v(code_1) v(code_2) v(code_3)}
    variable pi [expr {acos(-1.0)}]
}

proc temra::measure::fail {message} {
    return -code error -errorcode {TEMRA MEASURE} $message
}

# parts, from the tables to the figures of each bench
apply {{folder} {
    foreach part {waves terms segments baseband conv law s11 bandwidth startup stability noise iip3
            agreement powerdown} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }
}} [file join [file dirname [file normalize [info script]]] measure]

# Options

# Parses --name value pairs against a dict of defaults. An empty default leaves the option
# unset unless it is listed as required.
proc temra::measure::options {arguments defaults numbers {required {}}} {
    set result $defaults
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            set known [lmap key [dict keys $defaults] {string cat -- $key}]
            fail "unknown option $name (known: [join $known {, }])"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq ""} {
            if {$key in $required} {
                fail "option --$key is required"
            }
        } elseif {$key in $numbers && (![string is double -strict $value] || !($value > 0) || $value > 1e30)} {
            fail "option --$key must be a positive number, not '$value'"
        }
    }
    return $result
}

# Command line

proc temra::measure::main {arguments} {
    set modes {conv law s11 bandwidth startup stability noise iip3 agreement powerdown}
    set usage "usage: temra_measure.tcl [join $modes |] FILE ?--option value ...?"
    if {[llength $arguments] < 2} {
        fail $usage
    }
    set arguments [lassign $arguments mode file]
    if {$mode ni $modes} {
        fail "unknown mode '$mode'; $usage"
    }
    set figures [$mode $file {*}$arguments]
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            set text [format %.4f $value]
            if {$text eq "-0.0000"} {
                set text 0.0000
            }
            puts "$name = $text"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {temra::measure::main $::argv} message]} {
        puts "Error: $message"
        exit 1
    }
    exit 0
}
