#!/usr/bin/env tclsh
# Temra model in Icarus: gain, phase and bandwidth at one code and trim word

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] temra_measure.tcl]

namespace eval temra::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {benches/model/temra_model_tb.sv rtl/temra_model.sv rtl/temra_decoder.sv}
    variable tones {10e6 40e6}

    # Two windows after the settling time, which must give the same term.
    variable settling 400e-9
    variable window 100e-9
    variable settled 1e-6
}

proc temra::model::fail {message} {
    return -code error -errorcode {TEMRA MODEL} $message
}

# Compiles the harness into folder, unless its compiled file is newer than every source.
proc temra::model::compile {folder} {
    variable root
    variable sources
    set compiled [file join $folder temra_model_tb.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[file exists $compiled]} {
        set stale 0
        foreach path $paths {
            if {[file mtime $path] >= [file mtime $compiled]} {
                set stale 1
            }
        }
        if {!$stale} {
            return $compiled
        }
    }

    # iverilog exits with 0 after a SORRY, so its output is searched as well.
    file delete $compiled
    set status [catch {exec iverilog -g2012 -Wall -o $compiled {*}$paths 2>@1} output]
    set problems [regexp -all -inline -line {^.*(?:error|SORRY|warning).*$} $output]
    if {$status || [llength $problems] > 0 || ![file exists $compiled]} {
        file delete $compiled
        set reason [expr {[llength $problems] ? [lindex $problems 0] : [string trim $output]}]
        fail "iverilog failed on the model harness: $reason"
    }
    return $compiled
}

# The terms of re + j im at tone and at -tone over count samples from first
proc temra::model::terms {wave tone first count re im} {
    set last [expr {$first + $count - 1}]
    return [temra::measure::least_squares $wave [list $tone [expr {-$tone}]] $first \
        [lrange [temra::measure::column $wave $re] $first $last] \
        [lrange [temra::measure::column $wave $im] $first $last]]
}

# One run at one tone, which may turn either way, with any further plusargs for the harness.
# Returns the terms of u at the tone and of y at the tone and its image at -tone, as
# {{u_re u_im} {y_re y_im} {image_re image_im}}.
proc temra::model::tone_run {compiled params code trim tone folder args} {
    variable settling
    variable window
    variable settled
    set samples [file join $folder tone_[format %.6g $tone].txt]
    file delete $samples
    set status [catch {
        exec vvp -n $compiled +temra_params=$params +code=$code +trim=$trim +tone=$tone \
            +settling=$settling +window=[expr {2 * $window}] +samples=$samples {*}$args 2>@1
    } output]
    set problems [regexp -all -inline -line {^.*(?:FATAL|ERROR|Error|error).*$} $output]
    set where "code $code, trim word $trim, [format %.6g $tone] Hz"
    if {$status || [llength $problems] > 0} {
        set reason [expr {[llength $problems] ? [lindex $problems 0] : [string trim $output]}]
        fail "model run at $where failed: $reason"
    }
    if {![file exists $samples]} {
        fail "model run at $where wrote no samples ($samples)"
    }

    set wave [temra::measure::read_wave $samples {u_re u_im bb_i bb_q}]
    set count [dict get $wave count]
    set half [expr {$count / 2}]
    if {$half < 100} {
        fail "$samples: $count samples, too few for two windows"
    }
    lassign [lmap first [list 0 $half] {terms $wave $tone $first $half bb_i bb_q}] early late
    lassign $early early
    lassign $late late image
    set change [expr {hypot([lindex $late 0] - [lindex $early 0], [lindex $late 1] - [lindex $early 1])}]
    set size [temra::measure::magnitude $late]
    if {!($size > 0) || $change > $settled * $size} {
        fail "model run at $where has not settled after [format %.0f [expr {$settling * 1e9}]] ns\
            (the two windows differ by [format %.3g [expr {$size > 0 ? $change / $size : 1}]] of the term)"
    }
    set u [lindex [terms $wave $tone $half $half u_re u_im] 0]
    return [list $u $late $image]
}

# The -3 dB frequency of one pole from its magnitude at two frequencies, in MHz:
# |H|^2 falls as 1 / (1 + (f/f_p)^2), so f_p^2 = (f_2^2 - r f_1^2) / (r - 1) with r = (H_1/H_2)^2.
proc temra::model::pole_mhz {f_1 h_1 f_2 h_2} {
    foreach value [list $f_1 $h_1 $f_2 $h_2] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            fail "'$value' is not a positive number"
        }
    }
    if {$f_1 == $f_2} {
        fail "two responses at the same frequency ([format %.6g $f_1] Hz) give no pole"
    }
    if {$f_1 > $f_2} {
        lassign [list $f_2 $h_2 $f_1 $h_1] f_1 h_1 f_2 h_2
    }
    set r [expr {($h_1 / $h_2) ** 2}]
    if {$r <= 1} {
        fail "the response does not fall from [format %.6g $f_1] to [format %.6g $f_2] Hz\
            (ratio [format %.6g [expr {sqrt($r)}]])"
    }
    if {$r >= ($f_2 / $f_1) ** 2} {
        fail "the response falls faster than one pole from [format %.6g $f_1] to\
            [format %.6g $f_2] Hz (ratio [format %.6g [expr {sqrt($r)}]])"
    }
    return [expr {sqrt(($f_2 ** 2 - $r * $f_1 ** 2) / ($r - 1.0)) / 1e6}]
}

# The model at code and trim word: gain and phase of y at the first tone, and the bandwidth
# from both. Returns a dict of model_gain_db, model_phase_deg and model_bw_mhz.
proc temra::model::run {params code trim folder {frequencies {}}} {
    variable tones
    if {[llength $frequencies] == 0} {
        set frequencies $tones
    }
    foreach {name value} [list code $code trim $trim] {
        if {![string is integer -strict $value] || $value < 0 || $value > 15} {
            fail "$name must be an integer from 0 to 15, not '$value'"
        }
    }
    if {[llength $frequencies] != 2} {
        fail "two tones are needed, not '$frequencies'"
    }
    foreach tone $frequencies {
        if {![string is double -strict $tone] || !($tone > 0) || $tone > 1e12} {
            fail "tone '$tone' is not a positive frequency in Hz"
        }
    }
    if {[lindex $frequencies 0] == [lindex $frequencies 1]} {
        fail "the two tones must differ, not both [lindex $frequencies 0] Hz"
    }
    file mkdir $folder
    set compiled [compile $folder]

    set levels {}
    foreach tone $frequencies {
        lassign [tone_run $compiled $params $code $trim $tone $folder] u y
        set v_inc [temra::measure::magnitude $u]
        lappend levels [expr {[temra::measure::magnitude $y] / $v_inc}]
        lappend terms $y
    }
    set first [lindex $terms 0]
    return [dict create \
        model_gain_db [temra::measure::db [lindex $levels 0] "the model's response"] \
        model_phase_deg [temra::measure::angle_deg $first] \
        model_bw_mhz [pole_mhz [lindex $frequencies 0] [lindex $levels 0] [lindex $frequencies 1] [lindex $levels 1]]]
}

# Command line

proc temra::model::main {arguments} {
    set usage "usage: temra_model_run.tcl --params FILE --code M --trim K --out DIR ?--tones F1,F2?"
    set options [dict create --tones 10e6,40e6]
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {name value} $arguments {
        if {$name ni {--params --code --trim --out --tones}} {
            fail "unknown option '$name'; $usage"
        }
        dict set options $name $value
    }
    foreach name {--params --code --trim --out} {
        if {![dict exists $options $name]} {
            fail "option $name is missing; $usage"
        }
    }
    set figures [run [dict get $options --params] [dict get $options --code] \
        [dict get $options --trim] [dict get $options --out] \
        [split [dict get $options --tones] ,]]
    puts [join [lmap {name value} $figures {format %s=%.4f $name $value}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {temra::model::main $::argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
    exit 0
}
