# Known-answer tests of the measurement script: input match

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# S11

test s11-1 {75 ohm gives -13.98 dB} -body {
    set figures [temra::measure::s11 [port_file z75.txt {{code 0 length 50 z {75 0}}} 1.225e9] --f_rf 1.225e9]
    list [near [figure $figures s11_db] -13.9794 1e-3] [near [figure $figures s11_db_0] -13.9794 1e-3]
} -result {ok ok}

test s11-2 {50 + j50 ohm gives -6.99 dB} -body {
    set figures [temra::measure::s11 [port_file z50j50.txt {{code 0 length 50 z {50 50}}} 1.225e9] --f_rf 1.225e9]
    near [figure $figures s11_db] [db20 [expr {50 / hypot(100, 50)}]] 1e-3
} -result ok

test s11-3 {a sign error of the port current turns -13.98 dB into +13.98 dB} -body {
    set path [port_file z75_sign.txt {{code 0 length 50 z {75 0} current_sign 1}} 1.225e9]
    near [figure [temra::measure::s11 $path --f_rf 1.225e9] s11_db] 13.9794 1e-3
} -result ok

test s11-4 {the worst code is picked with the worse code last} -body {
    set path [port_file worst_last.txt {{code 0 length 50 z {75 0}} {code 1 length 50 z {100 0}}} 1.225e9]
    set figures [temra::measure::s11 $path --f_rf 1.225e9]
    list [near [figure $figures s11_db] [db20 [expr {50.0 / 150}]] 1e-3] \
        [near [figure $figures s11_db_0] -13.9794 1e-3]
} -result {ok ok}

test s11-5 {the worst code is picked with the worse code first} -body {
    set path [port_file worst_first.txt {{code 0 length 50 z {100 0}} {code 1 length 50 z {75 0}}} 1.225e9]
    set figures [temra::measure::s11 $path --f_rf 1.225e9]
    list [near [figure $figures s11_db] [db20 [expr {50.0 / 150}]] 1e-3] \
        [near [figure $figures s11_db_1] -13.9794 1e-3]
} -result {ok ok}

test s11-6 {DC, the LO and the mixer's products on the port, in a window of no whole periods, leave 75 ohm at -13.98 dB} -body {
    set path [port_file z75_lo.txt {{code 0 length 35 z {75 0} lo 1.255e9} {code 1 length 35 z {50 50} lo 1.255e9}} 1.23e9]
    set figures [temra::measure::s11 $path --f_rf 1.23e9]
    list [near [figure $figures s11_db_0] -13.9794 1e-6] \
        [near [figure $figures s11_db_1] [db20 [expr {50 / hypot(100, 50)}]] 1e-6]
} -result {ok ok}

test s11-8 {an LO offset too close to the tone for a 20 ns window is refused} -body {
    temra::measure::s11 [file join [temporaryDirectory] z75_lo.txt] --f_rf 1.23e9 --f_off 10e6
} -returnCodes error -match glob -result {*a window of 20.000 ns cannot tell terms at -1.24e+09 and -1.23e+09 Hz apart (it needs 50.000 ns)}

test s11-9 {a segment shorter than 15 ns of settling and the 20 ns window is refused} -body {
    temra::measure::s11 [port_file z75_short.txt {{code 0 length 35 z {75 0}} {code 1 length 30 z {75 0}}} 1.23e9] --f_rf 1.23e9
} -returnCodes error -match glob -result {*code 1 from 35.000 to 65.000 ns lasts 30.000 ns, less than the 35 ns*}

test s11-7 {f_rf is required} -body {
    temra::measure::s11 [file join [temporaryDirectory] z75.txt]
} -returnCodes error -match glob -result {*--f_rf is required*}

test command-5 {s11 prints the worst and each code} -body {
    run s11 [file join [temporaryDirectory] worst_first.txt] --f_rf 1.225e9
} -result {0 {s11_db = -9.5424
s11_db_0 = -9.5424
s11_db_1 = -13.9794}}

# Mute

# Port tables with a v(mute) column, high in a setting that sets mute, with the LO's products on
# the port as s11-6 has them.
proc muted_port_row {schedule frequency i t} {
    set start 0.0
    foreach setting $schedule {
        set end [expr {$start + [dict get $setting length] * 1e-9}]
        if {$t < $end - 1e-15} break
        set start $end
    }
    set mute [expr {[dict exists $setting mute] ? $::vdd : 0.0}]
    return [concat [port_row $schedule $frequency $i $t] $mute]
}

proc muted_port_file {name schedule frequency} {
    set total 0.0
    foreach setting $schedule {
        set total [expr {$total + [dict get $setting length]}]
    }
    set count [expr {int(round($total * 1e-9 / 1e-11))}]
    return [wave_file $name 1e-11 $count {v(rf_in) i(vrf) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) v(mute)} \
        [list muted_port_row $schedule $frequency]]
}

proc port_setting {code z args} {
    return [dict create code $code length 35 z $z lo 1.255e9 {*}$args]
}

test s11-mute-1 {mute worse than every code: its own figure, and the codes' worst without it} -body {
    set schedule [list [port_setting 0 {75 0}] [port_setting 1 {100 0}] [port_setting 0 {150 0} mute 1]]
    set figures [temra::measure::s11 [muted_port_file mute_worse.txt $schedule 1.23e9] --f_rf 1.23e9]
    list [near [figure $figures s11_db] [db20 [expr {50.0 / 150}]] 1e-6] \
        [near [figure $figures s11_mute_db] [db20 0.5] 1e-6] [near [figure $figures s11_db_0] -13.9794 1e-4]
} -result {ok ok ok}

test s11-mute-2 {mute better than every code, the worse code first} -body {
    set schedule [list [port_setting 0 {100 0}] [port_setting 1 {75 0}] [port_setting 0 {60 0} mute 1]]
    set figures [temra::measure::s11 [muted_port_file mute_better.txt $schedule 1.23e9] --f_rf 1.23e9]
    list [near [figure $figures s11_db] [db20 [expr {50.0 / 150}]] 1e-6] \
        [near [figure $figures s11_mute_db] [db20 [expr {10.0 / 110}]] 1e-6]
} -result {ok ok}

test s11-mute-3 {a v(mute) column with mute never high is refused} -body {
    set schedule [list [port_setting 0 {75 0}] [port_setting 1 {100 0}]]
    temra::measure::s11 [muted_port_file mute_never_port.txt $schedule 1.23e9] --f_rf 1.23e9
} -returnCodes error -match glob -result {*mute is never high, so the run has no mute window}

test s11-mute-4 {a mute window shorter than 15 ns of settling and the 20 ns window is refused} -body {
    set schedule [list [port_setting 0 {75 0}] [port_setting 1 {100 0}] [port_setting 0 {60 0} mute 1 length 30]]
    temra::measure::s11 [muted_port_file mute_short_port.txt $schedule 1.23e9] --f_rf 1.23e9
} -returnCodes error -match glob -result {*the mute segment from 70.000 to 100.000 ns lasts 30.000 ns, less than the 35 ns*}

test s11-mute-5 {s11 prints the mute window after the codes' worst} -body {
    run s11 [file join [temporaryDirectory] mute_worse.txt] --f_rf 1.23e9
} -result {0 {s11_db = -9.5424
s11_mute_db = -6.0206
s11_db_0 = -13.9794
s11_db_1 = -9.5424}}

finish_tests
