# Known-answer tests of the measurement script: agreement check

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Agreement check

# Runs of the earlier benches: 130 ns a code (70 ns for S11). The tone keeps its amplitude for
# the first 80 ns of a code, where the least-squares window lies, and then steps to 1.0 of it,
# so that the Fourier term over the last 100 ns takes the mean of the two exactly.
proc long_setting {code amplitude phase early} {
    return [setting $code $amplitude $phase 130 transient [list 80 $early]]
}

test agreement-1 {steady tones agree to 1e-9 dB and 1e-6 degree} -body {
    set path [baseband_file steady_long.txt [list [long_setting 0 0.02 10.0 1.0] [long_setting 1 0.015 34.0 1.0]]]
    set figures [temra::measure::agreement $path --kind law]
    list [expr {abs([figure $figures worst_gain_diff_db]) < 1e-9}] \
        [expr {abs([figure $figures worst_phase_diff_deg]) < 1e-6}] \
        [near [figure $figures law_pp_db_lsq] [figure $figures law_pp_db_fourier] 1e-9]
} -result {1 1 ok}

test agreement-2 {the larger difference is the worst, larger at code 1} -body {
    set path [baseband_file diff_a.txt [list [long_setting 0 0.02 10.0 1.1] [long_setting 1 0.015 34.0 0.9]]]
    set figures [temra::measure::agreement $path --kind law]
    lmap name {worst_gain_diff_db gain_diff_db_0 gain_diff_db_1} {format %.4f [figure $figures $name]}
} -result [list [format %.4f [db20 [expr {0.9 / 0.95}]]] [format %.4f [db20 [expr {1.1 / 1.05}]]] \
    [format %.4f [db20 [expr {0.9 / 0.95}]]]]

test agreement-3 {the larger difference is the worst, larger at code 0} -body {
    set path [baseband_file diff_b.txt [list [long_setting 0 0.02 10.0 0.9] [long_setting 1 0.015 34.0 1.1]]]
    format %.4f [figure [temra::measure::agreement $path --kind law] worst_gain_diff_db]
} -result [format %.4f [db20 [expr {0.9 / 0.95}]]]

test agreement-4 {the settling option moves the least-squares window} -body {
    set wave [temra::measure::read_wave [file join [temporaryDirectory] diff_b.txt] [temra::measure::bb_names]]
    set segment [lindex [temra::measure::segments $wave ""] 1]
    list [temra::measure::window_after $wave $segment 25e-9 50e-9] [temra::measure::window_after $wave $segment 10e-9 50e-9]
} -result {{1550 500} {1400 500}}

test agreement-5 {a conv run also gives the power over both windows} -body {
    set figures [temra::measure::agreement [baseband_file conv_long.txt [list [long_setting 0 0.02 0.0 1.0]]] --kind law]
    list [near [figure $figures power_mw_fourier] 4.5 1e-6] [near [figure $figures power_mw_lsq] 4.5 1e-6]
} -result {ok ok}

test agreement-6 {S11 with DC, the LO and the mixer's products agrees} -body {
    set path [port_file z_long.txt {{code 0 length 70 z {75 0} lo 1.25e9} {code 1 length 70 z {60 -20} lo 1.25e9}} 1.225e9]
    set figures [temra::measure::agreement $path --kind s11 --f_rf 1.225e9]
    list [expr {abs([figure $figures worst_s11_diff_db]) < 1e-6}] [near [figure $figures s11_db_fourier] -13.9794 1e-6] \
        [near [figure $figures s11_db_lsq] -13.9794 1e-6]
} -result {1 ok ok}

test agreement-7 {the bandwidth of code 0 agrees} -body {
    set h40 [expr {0.02 / sqrt(2 / 1.0625)}]
    set setting [dict create code 0 length 130 offset {0.001 0.0} tones [list {10e6 0.02 30.0} [list 40e6 $h40 -60.0]]]
    set figures [temra::measure::agreement [baseband_file bw_long.txt [list $setting]] --kind bandwidth]
    list [near [figure $figures bw_mhz_fourier] 40.0 1e-6] [near [figure $figures bw_mhz_lsq] 40.0 1e-6]
} -result {ok ok}

test agreement-8 {a run with codes of 75 ns has no room for the 100 ns Fourier window} -body {
    temra::measure::agreement [baseband_file short_codes.txt [list [setting 0 0.03 0.0 75] [setting 1 0.03 22.5 75]]] --kind law
} -returnCodes error -match glob -result {*code 0 from 0.000 to 75.000 ns lasts 75.000 ns, less than the 100 ns*}

test agreement-9 {kind is required and checked, and S11 needs f_rf} -body {
    set path [file join [temporaryDirectory] steady_long.txt]
    list [catch {temra::measure::agreement $path} one] $one [catch {temra::measure::agreement $path --kind conv} two] $two \
        [catch {temra::measure::agreement [file join [temporaryDirectory] z_long.txt] --kind s11} three] $three
} -result {1 {option --kind is required} 1 {option --kind must be law, s11 or bandwidth, not 'conv'} 1 {option --f_rf is required with --kind s11}}

test command-8 {a failed agreement check exits non-zero} -body {
    run agreement [file join [temporaryDirectory] short_codes.txt] --kind law
} -match glob -result {1 {Error: *less than the 100 ns*}}

finish_tests
