# Known-answer tests of the measurement script: baseband bandwidth

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Bandwidth

proc two_tones {h10 h40 {code 0}} {
    return [list [dict create code $code length 120 tones [list [list 10e6 $h10 30.0] [list 40e6 $h40 -60.0]]]]
}

# One setting at a one-pole response of pole MHz, 80 ns long, with a DC offset and small images.
proc pole_setting {code pole} {
    set h40 [expr {0.02 * sqrt((1 + 100.0 / $pole ** 2) / (1 + 1600.0 / $pole ** 2))}]
    return [dict create code $code length 80 offset {0.003 -0.002} \
        tones [list [list 10e6 0.02 30.0] [list 40e6 $h40 -60.0] {-10e6 0.0003 0.0} {-40e6 0.0002 90.0}]]
}

proc poles_file {name settings} {
    baseband_file $name [lmap {code pole} $settings {pole_setting $code $pole}]
}

proc bandwidths {figures} {
    lmap name {bw_mhz bw_code0_mhz bw_code2_mhz} {format %.4f [figure $figures $name]}
}

test bandwidth-1 {one pole at 40 MHz} -body {
    set h10 0.02
    set figures [temra::measure::bandwidth [baseband_file pole_40.txt [two_tones $h10 [expr {$h10 / sqrt(2 / 1.0625)}]]]]
    list [near [figure $figures bw_mhz] 40.0 1e-6] [near [figure $figures bw_code0_mhz] 40.0 1e-6] \
        [near [figure $figures h10_db_0] [db20 2] 1e-6] \
        [near [figure $figures h40_db_0] [db20 [expr {2 / sqrt(2 / 1.0625)}]] 1e-6]
} -result {ok ok ok ok}

test bandwidth-2 {one pole at 25 MHz from the same formula} -body {
    set ratio [expr {sqrt((1 + 1600 / 625.0) / (1 + 100 / 625.0))}]
    set figures [temra::measure::bandwidth [baseband_file pole_25.txt [two_tones 0.01 [expr {0.01 / $ratio}]]]]
    near [figure $figures bw_mhz] 25.0 1e-4
} -result ok

test bandwidth-3 {a response that does not fall is refused} -body {
    temra::measure::bandwidth [baseband_file flat.txt [two_tones 0.01 0.01]]
} -returnCodes error -match glob -result {*does not fall*}

test bandwidth-4 {a response steeper than one pole is refused} -body {
    temra::measure::bandwidth [baseband_file steep.txt [two_tones 0.01 0.002]]
} -returnCodes error -match glob -result {*faster than one pole*}

test bandwidth-5 {the procedure refuses readings that are not positive numbers} -body {
    list [catch {temra::measure::pole_mhz 0 1} one] [catch {temra::measure::pole_mhz 1 abc} two] \
        [near [temra::measure::pole_mhz [expr {sqrt(2 / 1.0625)}] 1.0] 40.0 1e-9]
} -result {1 1 ok}

test bandwidth-6 {codes 0 and 2 at 36 and 42 MHz: 36 MHz is farther from 40} -body {
    bandwidths [temra::measure::bandwidth [poles_file poles_a.txt {0 36.0 2 42.0}] --codes {0 2}]
} -result {36.0000 36.0000 42.0000}

test bandwidth-7 {the same with the codes exchanged} -body {
    bandwidths [temra::measure::bandwidth [poles_file poles_b.txt {0 42.0 2 36.0}] --codes {0 2}]
} -result {36.0000 42.0000 36.0000}

test bandwidth-8 {both under 40 MHz, lower at code 2} -body {
    bandwidths [temra::measure::bandwidth [poles_file poles_c.txt {0 38.5 2 34.0}] --codes {0 2}]
} -result {34.0000 38.5000 34.0000}

test bandwidth-9 {both over 40 MHz, higher at code 0} -body {
    bandwidths [temra::measure::bandwidth [poles_file poles_d.txt {0 47.0 2 43.0}] --codes {0 2}]
} -result {47.0000 47.0000 43.0000}

test bandwidth-10 {the pick on its own, unequal values in both orders and on either side} -body {
    list [temra::measure::farthest_from {36.0 42.0} 40.0] [temra::measure::farthest_from {42.0 36.0} 40.0] \
        [temra::measure::farthest_from {44.5 41.0} 40.0] [temra::measure::farthest_from {41.0 44.5} 40.0] \
        [temra::measure::farthest_from {38.0 42.0} 40.0] [temra::measure::farthest_from {42.0 38.0} 40.0]
} -result {36.0 36.0 44.5 44.5 38.0 42.0}

test bandwidth-11 {a run without code 2 is refused when codes 0 and 2 are expected} -body {
    temra::measure::bandwidth [poles_file poles_e.txt {0 36.0}] --codes {0 2}
} -returnCodes error -match glob -result {*the run applies codes 0, not 0, 2}

test bandwidth-12 {a run with a code that is not expected is refused} -body {
    temra::measure::bandwidth [file join [temporaryDirectory] poles_a.txt]
} -returnCodes error -match glob -result {*the run applies codes 0, 2, not 0}

test bandwidth-13 {a garbled code list is refused} -body {
    list [catch {temra::measure::bandwidth [file join [temporaryDirectory] poles_a.txt] --codes {0 x}} one] \
        [catch {temra::measure::bandwidth [file join [temporaryDirectory] poles_a.txt] --codes {0 16}} two] \
        [catch {temra::measure::bandwidth [file join [temporaryDirectory] poles_a.txt] --codes {2 2}} three] \
        [catch {temra::measure::bandwidth [file join [temporaryDirectory] poles_a.txt] --codes {}} four] \
        $one $three
} -result {1 1 1 1 {option --codes must list phase codes from 0 to 15, not '0 x'} {option --codes lists a code twice: '2 2'}}

# A pole of 28 MHz (word 15 at fast_hot) has a time constant of 5.7 ns. After 30 ns a step as
# large as the 10 MHz tone is 0.5% of it, and the fit gives the pole 0.10% high. After 25 ns of
# settling it would be 0.25% high.
test bandwidth-15 {a decaying step of 5.7 ns, 30 ns before the window, leaves the pole within 0.15%} -body {
    set setting [dict replace [pole_setting 0 28.0] decay {0.012 -0.016 5.7}]
    set bandwidth [figure [temra::measure::bandwidth [baseband_file poles_g.txt [list $setting]]] bw_mhz]
    expr {abs($bandwidth / 28.0 - 1) < 1.5e-3}
} -result 1

test bandwidth-14 {a code segment shorter than 30 ns of settling and the 50 ns window is refused} -body {
    set settings [list [pole_setting 0 36.0] [dict replace [pole_setting 2 42.0] length 75]]
    temra::measure::bandwidth [baseband_file poles_f.txt $settings] --codes {0 2}
} -returnCodes error -match glob -result {*code 2 from 80.000 to 155.000 ns lasts 75.000 ns, less than the 80 ns*}

test command-6 {bandwidth prints the farther code first, then each code} -body {
    lassign [run bandwidth [file join [temporaryDirectory] poles_b.txt] --codes {0 2}] code output
    list $code [lrange [split $output \n] 0 2]
} -result {0 {{bw_mhz = 36.0000} {bw_code0_mhz = 42.0000} {bw_code2_mhz = 36.0000}}}

finish_tests
