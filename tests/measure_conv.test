# Known-answer tests of the measurement script: conversion gain, power and LO gap

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Conversion gain and power

test conv-1 {gain is 20 log10(A / V_inc), power is the mean of v(vdd) * -i(vvdd)} -body {
    set figures [temra::measure::conv [baseband_file conv.txt [list [setting 0 0.0123 10.0]]]]
    list [near [figure $figures gain_db] [db20 1.23] 1e-6] [near [figure $figures power_mw] 4.5 1e-6]
} -result {ok ok}

test conv-2 {a factor of 2 in amplitude moves the gain by exactly 6.02 dB} -body {
    set one [temra::measure::conv [baseband_file one.txt [list [setting 0 0.01 0.0]]]]
    set two [temra::measure::conv [baseband_file two.txt [list [setting 0 0.02 0.0]]]]
    list [near [figure $one gain_db] 0.0 1e-6] [near [figure $two gain_db] [db20 2] 1e-6]
} -result {ok ok}

test conv-3 {swapped I and Q put the signal at the image and the gain collapses} -body {
    set figures [temra::measure::conv [baseband_file swapped.txt [list [setting 0 0.0123 10.0 120 swap 1]]]]
    expr {[figure $figures gain_db] < [db20 1.23] - 80}
} -result 1

test conv-4 {the v_inc option scales the reference} -body {
    set figures [temra::measure::conv [file join [temporaryDirectory] one.txt] --v_inc 0.005]
    near [figure $figures gain_db] [db20 2] 1e-6
} -result ok

test conv-5 {a sign error in the supply current is refused} -body {
    temra::measure::conv [baseband_file wrong_sign.txt [list [setting 0 0.01 0.0 120 current_sign 1]]]
} -returnCodes error -match glob -result {*wrong sign*}

test conv-6 {gain needs a code 0 segment} -body {
    temra::measure::conv [baseband_file code_5.txt [list [setting 5 0.01 0.0]]]
} -returnCodes error -match glob -result {*no segment at code 0*}

test conv-7 {power is taken over the first segment} -body {
    set schedule [list [setting 3 0.01 0.0] [setting 0 0.01 0.0 120 supply_ma 5.0]]
    set figures [temra::measure::conv [baseband_file two_codes.txt $schedule]]
    near [figure $figures power_mw] 4.5 1e-6
} -result ok

test conv-8 {the window is the last 50 ns of the segment} -body {
    set schedule [list [setting 0 0.01 0.0 140 transient {40 3.0} supply_ma 2.5] [setting 1 0.01 0.0 120 transient {10 3.0}]]
    set figures [temra::measure::conv [baseband_file settling.txt $schedule]]
    near [figure $figures gain_db] 0.0 1e-6
} -result ok

# LO gap

# Four LO lines at 1.2 GHz on the simulator's uneven time points (3.1 and 4.3 ps in turn),
# with 40 ps linear edges from 0 to 1.8 V, so each crossing of 0.45 V lies 10 ps into a rise
# and 30 ps into a fall and the interpolation is exact. Line k rises through 0.45 V at
# k T/4 + rise_k and falls through it at (k + 1) T/4 - fall_k (ps), so the gap from line k to
# line k + 1 is fall_k + rise_(k+1). The option early {k {fall until_ns}} gives line k another
# fall in the cycles that start before until_ns, and stuck {k volts} holds line k.
set lo_period [expr {1.0 / 1.2e9}]

proc lo_value {k t rises falls early stuck} {
    if {[dict exists $stuck $k]} {
        return [dict get $stuck $k]
    }
    set period $::lo_period
    set rise [expr {[lindex $rises $k] * 1e-12}]
    set fall [expr {[lindex $falls $k] * 1e-12}]
    set ramp_start [expr {$k * $period / 4 + $rise - 10e-12}]
    set cycle [expr {floor(($t - $ramp_start) / $period)}]
    if {[dict exists $early $k]} {
        lassign [dict get $early $k] early_fall until
        if {$ramp_start + $cycle * $period < $until * 1e-9} {
            set fall [expr {$early_fall * 1e-12}]
        }
    }
    set since [expr {$t - $ramp_start - $cycle * $period}]
    set high [expr {$period / 4 - $rise - $fall}]
    set fall_start [expr {$high - 20e-12}]
    if {$since < 40e-12} {
        return [expr {1.8 * $since / 40e-12}]
    } elseif {$since < $fall_start} {
        return 1.8
    } elseif {$since < $fall_start + 40e-12} {
        return [expr {1.8 * (1.0 - ($since - $fall_start) / 40e-12)}]
    }
    return 0.0
}

proc lo_file {name length_ns rises falls args} {
    set options [dict merge {early {} stuck {} columns {v(xcore.lod_0) v(xcore.lod_1) v(xcore.lod_2) v(xcore.lod_3)}} $args]
    set columns [dict get $options columns]
    set lines [list [join [concat [list [format " %-15s" time]] [lmap c $columns {format "%-15s" $c}]]]]
    set t 0.0
    set i 0
    set end [expr {$length_ns * 1e-9}]
    while {$t <= $end + 1e-15} {
        set row [list [format " %.10e" $t]]
        foreach column $columns {
            set k [string index $column end-1]
            lappend row [format "%.8e" [lo_value $k $t $rises $falls [dict get $options early] [dict get $options stuck]]]
        }
        lappend lines [join $row "  "]
        set t [expr {$t + ($i % 2 ? 4.3e-12 : 3.1e-12)}]
        incr i
    }
    return [makeFile [join $lines \n] $name]
}

proc lo_gaps {path {start 5e-9} {end 18e-9}} {
    set figures [temra::measure::lo_gap $path $start $end]
    lmap name {lo_gap_ps lo_gap_01_ps lo_gap_12_ps lo_gap_23_ps lo_gap_30_ps} {
        format %.3f [figure $figures $name]
    }
}

test lo-1 {separated lines give their known gaps, the smallest from lod_0 to lod_1} -body {
    lo_gaps [lo_file lo_apart.txt 20 {8 6 9 7} {12 15 13 14}]
} -result {18.000 18.000 24.000 20.000 22.000}

test lo-2 {lod_1 falling 30 ps late gives an overlap of -25 ps with lod_2} -body {
    lo_gaps [lo_file lo_overlap.txt 20 {8 6 5 7} {12 -30 13 14}]
} -result {-25.000 18.000 -25.000 20.000 22.000}

test lo-3 {the worst pair is found last, from lod_3 to lod_0} -body {
    lo_gaps [lo_file lo_last.txt 20 {2 10 10 10} {10 12 14 8}]
} -result {10.000 20.000 22.000 24.000 10.000}

test lo-4 {the worst pair is found first, from lod_0 to lod_1} -body {
    lo_gaps [lo_file lo_first.txt 20 {10 2 10 10} {8 12 14 10}]
} -result {10.000 10.000 22.000 24.000 20.000}

test lo-5 {an overlap before the window is left out, and counted when the window holds it} -body {
    set path [lo_file lo_early.txt 20 {10 10 10 10} {10 10 10 10} early {2 {-40 6}}]
    list [lo_gaps $path 8e-9 18e-9] [lo_gaps $path 1e-9 18e-9]
} -result {{20.000 20.000 20.000 20.000 20.000} {-30.000 20.000 20.000 -30.000 20.000}}

# The table ends 20 ps after a fall of lod_0, 20 ps before lod_1 rises, so that fall has no
# partner on its far side and must not be paired with the rise one period back.
test lo-6 {a fall at the end of the table without its partner is left out} -body {
    set fall_ns [expr {(16 * $lo_period + $lo_period / 4 - 10e-12) * 1e9}]
    set path [lo_file lo_end.txt [expr {$fall_ns + 0.02}] {10 30 10 10} {10 10 10 10}]
    lo_gaps $path 5e-9 [expr {($fall_ns + 0.02) * 1e-9}]
} -result {20.000 40.000 20.000 20.000 20.000}

test lo-7 {a missing LO column is refused} -body {
    set path [lo_file lo_three.txt 10 {10 10 10 10} {10 10 10 10} columns {v(xcore.lod_0) v(xcore.lod_1) v(xcore.lod_2)}]
    temra::measure::lo_gap $path 2e-9 9e-9
} -returnCodes error -match glob -result {*lo_three.txt: missing column v(xcore.lod_3)}

test lo-8 {a line that never reaches 0.45 V is refused} -body {
    set path [lo_file lo_stuck.txt 10 {10 10 10 10} {10 10 10 10} stuck {2 0.3}]
    temra::measure::lo_gap $path 2e-9 9e-9
} -returnCodes error -match glob -result {*lo_stuck.txt: v(xcore.lod_2) never crosses 0.45 V from 2.000 to 9.000 ns}

test lo-9 {a line held high is refused} -body {
    set path [lo_file lo_high.txt 10 {10 10 10 10} {10 10 10 10} stuck {0 1.8}]
    temra::measure::lo_gap $path 2e-9 9e-9
} -returnCodes error -match glob -result {*v(xcore.lod_0) never crosses 0.45 V*}

test lo-10 {a missing LO table is refused} -body {
    temra::measure::lo_gap [file join [temporaryDirectory] absent_lo.txt] 2e-9 9e-9
} -returnCodes error -match glob -result {cannot read *absent_lo.txt: no such file}

test lo-11 {a table whose time runs backwards is refused} -body {
    set path [lo_file lo_back.txt 10 {10 10 10 10} {10 10 10 10}]
    temra::measure::lo_gap [edited_copy $path lo_back_edited.txt 40 {lreplace $line 0 0 1e-12}] 2e-9 9e-9
} -returnCodes error -match glob -result {*lo_back_edited.txt line 41: time 1e-12 runs backwards}

test lo-12 {conv takes the gap over its own window, 25 ns after the step} -body {
    set path [lo_file lo_conv.txt 75 {10 10 10 10} {10 12 10 10} early {1 {-60 20}}]
    set figures [temra::measure::conv [baseband_file conv_75.txt [list [setting 0 0.01 0.0 75]]] --lo $path]
    list [near [figure $figures gain_db] 0.0 1e-6] \
        [lmap name {lo_gap_ps lo_gap_12_ps} {format %.3f [figure $figures $name]}]
} -result {ok {20.000 22.000}}

test command-9 {conv with an LO table prints the gaps after the gain and power} -body {
    run conv [file join [temporaryDirectory] conv_75.txt] --lo [file join [temporaryDirectory] lo_conv.txt]
} -result {0 {gain_db = 0.0000
power_mw = 4.5000
lo_gap_ps = 20.0000
lo_gap_01_ps = 20.0000
lo_gap_12_ps = 22.0000
lo_gap_23_ps = 20.0000
lo_gap_30_ps = 20.0000}}

finish_tests
