# Known-answer tests of the measurement script: tone terms

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Fourier term

test fourier-1 {quadrature of known amplitude and phase gives abs(Y) = A, arg(Y) = phase, no image} -body {
    set path [baseband_file quadrature.txt [list [setting 0 0.0123 37.0 100]]]
    set wave [temra::measure::read_wave $path $temra::measure::bb_columns]
    set y [temra::measure::baseband $wave 10e6 0 1000]
    set image [temra::measure::baseband $wave -10e6 0 1000]
    list [near [expr {[temra::measure::magnitude $y] / 0.0123}] 1.0 1e-6] \
        [near [temra::measure::angle_deg $y] 37.0 1e-5] \
        [expr {[temra::measure::magnitude $image] < 1e-9 * 0.0123}]
} -result {ok ok 1}

test fourier-2 {time counts from the start of the run, not of the window} -body {
    set path [baseband_file late.txt [list [setting 0 0.01 -120.0 250]]]
    set wave [temra::measure::read_wave $path $temra::measure::bb_columns]
    set early [temra::measure::baseband $wave 10e6 200 1000]
    set late [temra::measure::baseband $wave 10e6 1500 1000]
    list [near [temra::measure::angle_deg $early] -120.0 1e-5] [near [temra::measure::angle_deg $late] -120.0 1e-5]
} -result {ok ok}

test fourier-3 {a window of a fractional number of tone periods is refused} -body {
    set wave [temra::measure::read_wave [file join [temporaryDirectory] quadrature.txt] $temra::measure::bb_columns]
    temra::measure::baseband $wave 10e6 0 950
} -returnCodes error -match glob -result {*not a whole number*}

# Least-squares terms

proc wave_of {path} {
    return [temra::measure::read_wave $path $temra::measure::bb_columns]
}

proc fit {wave frequencies first count} {
    temra::measure::baseband_terms $wave $frequencies $first $count
}

test lsq-1 {quadrature in 50 ns gives abs(Y) = A, arg(Y) = phase, nothing at the image or DC} -body {
    set wave [wave_of [baseband_file quadrature_short.txt [list [setting 0 0.0123 37.0 75]]]]
    lassign [fit $wave {0.0 10e6 -10e6} 250 500] dc y image
    list [near [expr {[temra::measure::magnitude $y] / 0.0123}] 1.0 1e-9] \
        [near [temra::measure::angle_deg $y] 37.0 1e-7] \
        [expr {[temra::measure::magnitude $image] < 1e-9 * 0.0123}] \
        [expr {[temra::measure::magnitude $dc] < 1e-9 * 0.0123}]
} -result {ok ok 1 1}

test lsq-2 {DC and an image of known size are told apart from the tone in half a period} -body {
    set tones {{10e6 0.01 -20.0} {-10e6 0.002 75.0}}
    set schedule [list [dict create code 0 length 75 tones $tones offset {0.004 -0.003}]]
    set wave [wave_of [baseband_file dc_image.txt $schedule]]
    lassign [fit $wave {0.0 10e6 -10e6} 250 500] dc y image
    list [near [temra::measure::magnitude $y] 0.01 1e-12] [near [temra::measure::angle_deg $y] -20.0 1e-7] \
        [near [temra::measure::magnitude $image] 0.002 1e-12] [near [temra::measure::angle_deg $image] 75.0 1e-6] \
        [near [lindex $dc 0] 0.004 1e-12] [near [lindex $dc 1] -0.003 1e-12]
} -result {ok ok ok ok ok ok}

test lsq-3 {one term alone over whole periods is the Fourier term} -body {
    set wave [wave_of [baseband_file two_close.txt [list [dict create code 0 length 100 \
        tones {{10e6 0.01 15.0} {20e6 0.004 -40.0}}]]]]
    set fourier [temra::measure::baseband $wave 10e6 0 1000]
    set single [lindex [fit $wave {10e6} 0 1000] 0]
    list [near [lindex $single 0] [lindex $fourier 0] 1e-15] [near [lindex $single 1] [lindex $fourier 1] 1e-15]
} -result {ok ok}

# A code step leaves a decaying step in y with the baseband time constant, here 4 ns and as
# large as the tone. After 25 ns it is 0.19% of the tone, and the fit with DC gives the tone
# within 0.005 dB and 0.05 degree. Without a DC offset the plain term over the same window does
# as well (0.001 dB), so DC is in the basis for the outputs' own offset, which the plain term
# cannot take out of half a period: 5 mV of it moves that term by 0.7 dB and 17 degrees.
proc stepped {name offset} {
    set schedule [list [setting 0 0.01 0.0 75] [dict create code 1 length 75 \
        tones {{10e6 0.01 30.0}} decay {-0.0017 -0.0098 4} offset $offset]]
    return [wave_of [baseband_file $name $schedule]]
}

proc tone_error {terms index} {
    set y [lindex $terms $index]
    list [format %.4f [expr {20 * log10([temra::measure::magnitude $y] / 0.01)}]] \
        [format %.3f [expr {[temra::measure::angle_deg $y] - 30.0}]]
}

test lsq-4 {a decaying step 25 ns after a code change: the fit with DC holds the tone} -body {
    set wave [stepped decay.txt {0 0}]
    set error [tone_error [fit $wave {0.0 10e6 -10e6} 1000 500] 1]
    list [expr {abs([lindex $error 0]) < 0.005}] [expr {abs([lindex $error 1]) < 0.05}]
} -result {1 1}

test lsq-5 {a decaying step alone: the plain term over the same window is as close} -body {
    set wave [stepped decay.txt {0 0}]
    set error [tone_error [fit $wave {10e6} 1000 500] 0]
    list [expr {abs([lindex $error 0]) < 0.005}] [expr {abs([lindex $error 1]) < 0.05}]
} -result {1 1}

test lsq-6 {a decaying step on a DC offset: the fit with DC still holds the tone} -body {
    set wave [stepped decay_offset.txt {0.004 0.003}]
    set error [tone_error [fit $wave {0.0 10e6 -10e6} 1000 500] 1]
    list [expr {abs([lindex $error 0]) < 0.005}] [expr {abs([lindex $error 1]) < 0.05}]
} -result {1 1}

test lsq-7 {a decaying step on a DC offset: the plain term misses by 0.7 dB and 17 degrees} -body {
    set wave [stepped decay_offset.txt {0.004 0.003}]
    set error [tone_error [fit $wave {10e6} 1000 500] 0]
    list [expr {abs([lindex $error 0]) > 0.5}] [expr {abs([lindex $error 1]) > 10}]
} -result {1 1}

test lsq-8 {the conv gain takes its window 25 ns after the step and holds the tone} -body {
    set schedule [list [dict create code 0 length 75 tones {{10e6 0.01 30.0}} decay {0.006 -0.008 4} \
        offset {0.004 0.003}]]
    near [figure [temra::measure::conv [baseband_file conv_decay.txt $schedule]] gain_db] 0.0 0.005
} -result ok

test lsq-9 {a window shorter than half a period of 10 MHz is refused} -body {
    set wave [wave_of [file join [temporaryDirectory] quadrature_short.txt]]
    fit $wave {0.0 10e6 -10e6} 250 400
} -returnCodes error -match glob -result {*a window of 40.000 ns cannot tell terms at -1e+07 and 0 Hz apart (it needs 50.000 ns)}

test lsq-10 {two terms that alias on the sample step are refused} -body {
    set wave [wave_of [file join [temporaryDirectory] quadrature_short.txt]]
    fit $wave {0.0 10e6 10e9} 250 500
} -returnCodes error -match glob -result {*cannot be told apart in this window}

test lsq-11 {a window of too few samples is refused} -body {
    set wave [wave_of [file join [temporaryDirectory] quadrature_short.txt]]
    fit $wave {0.0 10e6 -10e6} 250 10
} -returnCodes error -match glob -result {*a window of 10 samples is too short for 3 terms}

test lsq-12 {a frequency missing from the fit is refused} -body {
    temra::measure::term {{1 0} {0 1}} {0.0 10e6} 40e6
} -returnCodes error -result {no term at 4e+07 Hz in the fit}

finish_tests
