# Known-answer tests of the measurement script: gain law, phase error and image rejection

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Law, phase and rotation

test law-1 {a rotation step advances arg(Y) by +90 degrees} -body {
    set figures [temra::measure::law [baseband_file rotation.txt [list [setting 0 0.01 20.0] [setting 4 0.01 110.0]]]]
    list [figure $figures codes_in_step] [near [figure $figures phase_rms_deg] 0.0 1e-5] \
        [near [figure $figures law_pp_db] 0.0 1e-6]
} -result {2 ok ok}

test law-2 {a rotation the wrong way round is out of step} -body {
    set figures [temra::measure::law [baseband_file backwards.txt [list [setting 0 0.01 20.0] [setting 4 0.01 -70.0]]]]
    list [figure $figures codes_in_step] [near [figure $figures phase_rms_deg] 90.0 1e-5]
} -result {0 ok}

test law-3 {quantised outputs over codes 0 to 3} -body {
    set figures [temra::measure::law [baseband_file law_4.txt [quantised {0 1 2 3} 0.03 -50.0]]]
    set rms [expr {(atan2(5, 11) * 180 / $pi - 22.5) / sqrt(2)}]
    list [near [figure $figures law_pp_db] 0.0 1e-6] [near [figure $figures phase_rms_deg] $rms 1e-5] \
        [near $rms 1.3746 1e-4] [figure $figures codes_in_step] \
        [near [figure $figures gain_db_2] [expr {[db20 3.0] - 3.0103}] 1e-4] \
        [near [figure $figures law_db_1] [db20 3.0] 1e-6]
} -result {ok ok ok 4 ok ok}

test law-4 {quantised outputs over all 16 codes} -body {
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set figures [temra::measure::law [baseband_file law_16.txt [quantised $codes 0.03 170.0]]]
    list [near [figure $figures law_pp_db] 0.0 1e-6] [near [figure $figures phase_rms_deg] 1.3746 1e-4] \
        [figure $figures codes_in_step] [near [figure $figures phase_err_deg_13] 1.9440 1e-4]
} -result {ok ok 16 ok}

test law-5 {one code 15 degrees off is out of step, of 4} -body {
    set figures [temra::measure::law [baseband_file off_4.txt [quantised {0 1 2 3} 0.03 0.0 {1 15.0}]]]
    list [figure $figures codes_in_step] [near [figure $figures phase_err_deg_1] [expr {16.9440 - 3.75}] 1e-4]
} -result {3 ok}

test law-6 {one code 15 degrees off is out of step, of 16} -body {
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set figures [temra::measure::law [baseband_file off_16.txt [quantised $codes 0.03 0.0 {2 15.0}]]]
    list [figure $figures codes_in_step] [near [figure $figures phase_err_deg_2] [expr {15.0 - 15.0 / 16}] 1e-4]
} -result {15 ok}

test law-7 {peak-to-peak law deviation with the high code first and last} -body {
    set up [expr {10 ** (0.5 / 20)}]
    set down [expr {10 ** (-0.3 / 20)}]
    set first [list [setting 0 0.016 0.0] [setting 1 [expr {0.016 * hypot(11, 5) / 16 * $up}] 24.444] \
        [setting 2 [expr {0.016 * hypot(8, 8) / 16 * $down}] 45.0]]
    set second [list [setting 0 0.016 0.0] [setting 1 [expr {0.016 * hypot(11, 5) / 16 * $down}] 24.444] \
        [setting 2 [expr {0.016 * hypot(8, 8) / 16 * $up}] 45.0]]
    set a [temra::measure::law [baseband_file pp_a.txt $first]]
    set b [temra::measure::law [baseband_file pp_b.txt $second]]
    list [near [figure $a law_pp_db] 0.8 1e-5] [near [figure $b law_pp_db] 0.8 1e-5] \
        [near [figure $a law_db_1] [expr {[db20 1.6] + 0.5}] 1e-5]
} -result {ok ok ok}

test law-8 {law needs code 0 among the settings} -body {
    temra::measure::law [baseband_file no_zero.txt [quantised {1 2 3} 0.03 0.0]]
} -returnCodes error -match glob -result {*no segment at code 0*}

test law-9 {a code applied twice is refused} -body {
    temra::measure::law [baseband_file twice.txt [quantised {0 1 0} 0.03 0.0]]
} -returnCodes error -match glob -result {*code 0 is applied twice*}

proc staggered_row {i t} {
    # code 1 to code 2 with bit 1 rising 0.3 ns before bit 0 falls, a passing code 3
    set schedule [list [setting 0 0.01 0.0 120] [setting 1 0.01 22.5 130] [setting 2 0.01 45.0 130]]
    set row [baseband_row $schedule $i $t]
    if {$t >= 249.7e-9 && $t < 250e-9} {
        lset row 4 $::vdd
        lset row 5 $::vdd
    }
    return $row
}

test law-10 {a passing code at a bridge edge is merged into the next setting} -body {
    set path [wave_file staggered.txt 1e-10 3800 $base_columns staggered_row]
    set figures [temra::measure::law $path]
    list [lsort [lmap key [dict keys $figures] {expr {[string match gain_db_* $key] ? $key : [continue]}}]] \
        [figure $figures codes_in_step]
} -result {{gain_db_0 gain_db_1 gain_db_2} 3}

# Image rejection

# One code with its wanted term at +10 MHz, an image rejection_db under it at -10 MHz, and a DC
# offset, as the law's fit sees them after a code step.
proc imaged {code rejection {phase 0.0} {length 120}} {
    set image [expr {0.02 * 10 ** (-$rejection / 20.0)}]
    return [dict create code $code length $length offset {0.003 -0.002} \
        tones [list [list 10e6 0.02 $phase] [list -10e6 $image 70.0]]]
}

test image-1 {an image 35 dB under the wanted term reads 35.00 dB} -body {
    set figures [temra::measure::law [baseband_file image_35.txt [list [imaged 0 35.0]]]]
    list [near [figure $figures image_rejection_db] 35.0 0.01] [near [figure $figures image_rejection_db_0] 35.0 0.01]
} -result {ok ok}

test image-2 {the worse code is the figure, worse at code 1} -body {
    set figures [temra::measure::law [baseband_file image_a.txt [list [imaged 0 41.0] [imaged 1 32.0 22.5]]]]
    lmap name {image_rejection_db image_rejection_db_0 image_rejection_db_1} {format %.2f [figure $figures $name]}
} -result {32.00 41.00 32.00}

test image-3 {the worse code is the figure, worse at code 0} -body {
    set figures [temra::measure::law [baseband_file image_b.txt [list [imaged 0 32.0] [imaged 1 41.0 22.5]]]]
    lmap name {image_rejection_db image_rejection_db_0 image_rejection_db_1} {format %.2f [figure $figures $name]}
} -result {32.00 32.00 41.00}

test image-4 {an image twice the wanted term reads -6.02 dB} -body {
    set figures [temra::measure::law [baseband_file image_over.txt [list [imaged 0 [expr {-[db20 2]}]]]]]
    near [figure $figures image_rejection_db] [expr {-[db20 2]}] 0.01
} -result ok

test image-5 {swapped I and Q turn 30 dB into -30 dB} -body {
    set setting [dict replace [imaged 0 30.0] swap 1]
    near [figure [temra::measure::law [baseband_file image_swap.txt [list $setting]]] image_rejection_db] -30.0 0.01
} -result ok

test image-6 {an image of exactly zero prints 240 dB} -body {
    temra::measure::image_rejection_db {0.02 0.0} {0.0 0.0} "the +10 MHz term at code 0"
} -result 240.0

test image-7 {a wanted term of zero is refused} -body {
    temra::measure::image_rejection_db {0.0 0.0} {0.001 0.0} "the +10 MHz term at code 3"
} -returnCodes error -result {the +10 MHz term at code 3 is zero, so it has no image rejection}

test command-10 {law prints the worst image rejection after its own figures, then each code} -body {
    lassign [run law [file join [temporaryDirectory] image_a.txt]] code output
    list $code [lmap line [split $output \n] {regsub { = .*} $line {}}] [lindex [split $output \n] 3]
} -result {0 {law_pp_db phase_rms_deg codes_in_step image_rejection_db gain_db_0 law_db_0 phase_err_deg_0 gain_db_1 law_db_1 phase_err_deg_1 image_rejection_db_0 image_rejection_db_1} {image_rejection_db = 32.0000}}

# Mute

# Baseband tables with a v(mute) column, high in a setting that sets mute. The code bits follow
# the setting's code as before, whatever mute does.
proc muted_row {schedule i t} {
    set start 0.0
    foreach setting $schedule {
        set end [expr {$start + [dict get $setting length] * 1e-9}]
        if {$t < $end - 1e-15} break
        set start $end
    }
    set mute [expr {[dict exists $setting mute] ? $::vdd : 0.0}]
    return [concat [baseband_row $schedule $i $t] $mute]
}

proc muted_file {name schedule} {
    set total 0.0
    foreach setting $schedule {
        set total [expr {$total + [dict get $setting length]}]
    }
    set count [expr {int(round($total * 1e-9 / 1e-10))}]
    return [wave_file $name 1e-10 $count [concat $::base_columns v(mute)] [list muted_row $schedule]]
}

# A mute window of 75 ns whose +10 MHz term lies depth_db under code 0's 30 mV, with an image
# and a DC offset for the fit to take out. The code bits show code.
proc muted {code depth_db {length 75}} {
    set residual [expr {0.03 * 10 ** ($depth_db / 20.0)}]
    return [dict create code $code length $length mute 1 offset {0.004 -0.003} \
        tones [list [list 10e6 $residual 110.0] [list -10e6 [expr {$residual * 0.7}] -40.0]]]
}

test mute-1 {a residual 40 dB under code 0 reads -40.00 dB, and the codes' figures leave the mute window out} -body {
    set figures [temra::measure::law [muted_file mute_40.txt [concat [quantised {0 1 2 3} 0.03 -50.0] \
        [list [muted 4 -40.0]]]]]
    list [near [figure $figures mute_db] -40.0 0.01] [near [figure $figures law_pp_db] 0.0 1e-6] \
        [near [figure $figures phase_rms_deg] 1.3746 1e-4] [figure $figures codes_in_step] \
        [dict exists $figures gain_db_4]
} -result {ok ok ok 4 0}

test mute-2 {a residual twice as large reads 6.02 dB higher} -body {
    set figures [temra::measure::law [muted_file mute_34.txt [concat [quantised {0 1 2 3} 0.03 -50.0] \
        [list [muted 4 [expr {-40.0 + [db20 2]}]]]]]]
    near [figure $figures mute_db] -33.979 0.01
} -result ok

test mute-3 {mute between codes with the bits at code 0 is no second code 0} -body {
    set schedule [quantised {0 1} 0.03 -50.0]
    lappend schedule [muted 0 -45.0] {*}[quantised {2 3} 0.03 -50.0]
    set figures [temra::measure::law [muted_file mute_between.txt $schedule]]
    list [near [figure $figures mute_db] -45.0 0.01] [figure $figures codes_in_step] \
        [near [figure $figures law_pp_db] 0.0 1e-6]
} -result {ok 4 ok}

test mute-4 {the mute depth is against code 0 whatever the codes' order} -body {
    set schedule [list [muted 4 -40.0]]
    lappend schedule {*}[quantised {3 2 1 0} 0.03 -50.0]
    near [figure [temra::measure::law [muted_file mute_first.txt $schedule]] mute_db] -40.0 0.01
} -result ok

test mute-5 {a v(mute) column with mute never high is refused} -body {
    temra::measure::law [muted_file mute_never.txt [quantised {0 1 2 3} 0.03 -50.0]]
} -returnCodes error -match glob -result {*mute_never.txt: mute is never high, so the run has no mute window}

test mute-6 {a mute window shorter than 25 ns of settling and the 50 ns window is refused} -body {
    temra::measure::law [muted_file mute_short.txt [concat [quantised {0 1} 0.03 -50.0] [list [muted 4 -40.0 60]]]]
} -returnCodes error -match glob -result {*the mute segment from 240.000 to 300.000 ns lasts 60.000 ns, less than the 75 ns of window and settling}

test mute-7 {mute applied twice is refused} -body {
    set schedule [list [muted 4 -40.0]]
    lappend schedule {*}[quantised {0 1} 0.03 -50.0] [muted 5 -40.0]
    temra::measure::law [muted_file mute_twice.txt $schedule]
} -returnCodes error -match glob -result {*mute is applied twice, at 0.000 ns and at 315.000 ns}

test mute-8 {v(mute) between the rails for 2 ns is refused} -body {
    set lines {}
    for {set i 1500} {$i < 1520} {incr i} {
        lappend lines $i
    }
    temra::measure::law [edited_copy [file join [temporaryDirectory] mute_40.txt] mute_mid_rail.txt $lines \
        {lreplace $line 11 11 0.9}]
} -returnCodes error -match glob -result {*v(mute) sits between the rails from 149.900 to 151.900 ns (0.9 V at the start)}

test mute-9 {a table without v(mute), as the sixteen bench writes, gives no mute depth} -body {
    set figures [temra::measure::law [file join [temporaryDirectory] law_16.txt]]
    list [dict exists $figures mute_db] [figure $figures codes_in_step]
} -result {0 16}

test mute-10 {a mute residual of zero is refused, as is a code 0 term of zero} -body {
    list [catch {temra::measure::mute_db {0.0 0.0} {0.03 0.0}} one] $one \
        [catch {temra::measure::mute_db {0.001 0.0} {0.0 0.0}} two] $two
} -result {1 {the +10 MHz term with mute high is zero, so it has no level in dB} 1 {the +10 MHz term at code 0 is zero, so the mute depth has no reference}}

test mute-11 {law prints the mute depth after the worst image rejection} -body {
    lassign [run law [file join [temporaryDirectory] mute_40.txt]] code output
    list $code [lrange [lmap line [split $output \n] {regsub { = .*} $line {}}] 0 5] [lindex [split $output \n] 4]
} -result {0 {law_pp_db phase_rms_deg codes_in_step image_rejection_db mute_db gain_db_0} {mute_db = -40.0000}}

finish_tests
