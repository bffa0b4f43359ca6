# Known-answer tests of the real-number model, run in Icarus through its harness

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl temra_model_run.tcl]
source $script
set cases [file join $here cases model]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base temra_model_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]
set weights {{16 0} {11 5} {8 8} {5 11}}

# Closed form

proc read_params {name} {
    set channel [open [file join $::cases $name] r]
    set params {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set params {*}$line
    }
    close $channel
    return $params
}

proc multiply {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc divide {x y} {
    lassign $x a b
    lassign $y c d
    set size [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}

# z = a + jb of the step, turned by 90 degrees for each quadrant
proc vector {code} {
    set z [lindex $::weights [expr {$code % 4}]]
    for {set quadrant 0} {$quadrant < $code / 4} {incr quadrant} {
        set z [multiply $z {0 1}]
    }
    return $z
}

# Y_A(m) at frequency, its imaginary part scaled from f_probe
proc y_a {params code frequency} {
    lassign [vector $code] a b
    set load [expr {($a * $a + $b * $b) / 256.0}]
    set re [expr {[dict get $params ys_re] + [dict get $params yc_re] * $load}]
    set im [expr {[dict get $params ys_im] + [dict get $params yc_im] * $load}]
    return [list $re [expr {$im * $frequency / [dict get $params f_probe]}]]
}

proc y_l {params trim frequency} {
    set capacitance [expr {[dict get $params c_0] + $trim * [dict get $params c_u] + [dict get $params c_x]}]
    return [list [expr {1.0 / [dict get $params r_bb]}] [expr {2 * $::pi * $frequency * $capacitance}]]
}

# Y(m, k, f) = I_y(m) / (Y_A(m, f) + Y_L(k, f)) as {gain_db phase_deg}
proc closed_form {params code trim frequency {y_a {}}} {
    if {[llength $y_a] == 0} {
        set y_a [y_a $params $code $frequency]
    }
    set i_y [multiply [list [dict get $params iy_re] [dict get $params iy_im]] [vector $code]]
    set i_y [lmap part $i_y {expr {$part / 16.0}}]
    set y_l [y_l $params $trim $frequency]
    set y [divide $i_y [list [expr {[lindex $y_a 0] + [lindex $y_l 0]}] [expr {[lindex $y_a 1] + [lindex $y_l 1]}]]]
    lassign $y re im
    return [list [expr {20 * log10(hypot($re, $im) / [dict get $params v_inc])}] \
        [expr {atan2($im, $re) * 180 / $::pi}]]
}

# f_3dB = (Re(Y_A) + 1/R_BB) / (2 pi (C_0 + k C_u + C_x + Im(Y_A) / (2 pi f_probe)))
proc closed_pole_mhz {params code trim} {
    lassign [y_a $params $code [dict get $params f_probe]] re im
    set conductance [expr {$re + 1.0 / [dict get $params r_bb]}]
    set capacitance [expr {[dict get $params c_0] + $trim * [dict get $params c_u] + [dict get $params c_x] \
        + $im / (2 * $::pi * [dict get $params f_probe])}]
    return [expr {$conductance / (2 * $::pi * $capacitance) / 1e6}]
}

# Model runs

# One run a file, code and word, kept for the tests that share it
proc model {name code trim} {
    set key $name,$code,$trim
    if {![info exists ::runs($key)]} {
        set ::runs($key) [temra::model::run [file join $::cases $name] $code $trim \
            [file join [temporaryDirectory] runs]]
    }
    return $::runs($key)
}

proc figure {name code trim figure} {
    return [dict get [model $name $code $trim] model_$figure]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "[format %.6f $value], expected [format %.6f $expected] within $tolerance"
}

proc wrap {angle} {
    return [expr {$angle - 360.0 * round($angle / 360.0)}]
}

proc command_line {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# gain and phase against the closed form

test gain-1 {code 0 gain and phase at word 7, Y_A probed at 20 MHz} -body {
    lassign [closed_form [read_params typical.params] 0 7 10e6] gain phase
    list [within [figure typical.params 0 7 gain_db] $gain 0.01] \
        [within [figure typical.params 0 7 phase_deg] $phase 0.1]
} -result {ok ok}

# Probed at the tone itself, Y_A(0) enters as written in the file.
test gain-2 {code 0 with Y_A probed at 10 MHz} -body {
    set params [read_params probe_10mhz.params]
    set y_a [list [expr {[dict get $params ys_re] + [dict get $params yc_re]}] \
        [expr {[dict get $params ys_im] + [dict get $params yc_im]}]]
    lassign [closed_form $params 0 7 10e6 $y_a] gain phase
    list [within [figure probe_10mhz.params 0 7 gain_db] $gain 0.01] \
        [within [figure probe_10mhz.params 0 7 phase_deg] $phase 0.1]
} -result {ok ok}

test gain-3 {doubled I_y reads 6.02 dB more at the same phase} -body {
    list [within [expr {[figure doubled_iy.params 0 7 gain_db] - [figure typical.params 0 7 gain_db]}] 6.0206 0.01] \
        [within [figure doubled_iy.params 0 7 phase_deg] [figure typical.params 0 7 phase_deg] 0.1]
} -result {ok ok}

# rotation with no code-dependent loading

test rotation-1 {code 2 is 3.01 dB lower and 45 degrees on} -body {
    set params no_loading.params
    list [within [expr {[figure $params 2 7 gain_db] - [figure $params 0 7 gain_db]}] -3.0103 0.01] \
        [within [wrap [expr {[figure $params 2 7 phase_deg] - [figure $params 0 7 phase_deg]}]] 45.0 0.1]
} -result {ok ok}

# (11, 5) is 24.44 degrees and -2.44 dB.
test rotation-2 {code 1 lands on its quantised step} -body {
    set params no_loading.params
    list [within [expr {[figure $params 1 7 gain_db] - [figure $params 0 7 gain_db]}] \
            [expr {20 * log10(hypot(11, 5) / 16)}] 0.01] \
        [within [wrap [expr {[figure $params 1 7 phase_deg] - [figure $params 0 7 phase_deg]}]] \
            [expr {atan2(5, 11) * 180 / $pi}] 0.1]
} -result {ok ok}

test rotation-3 {codes 4, 8 and 12 turn by +90, +180 and +270 degrees at the same gain} -body {
    set params no_loading.params
    lmap code {4 8 12} {
        list [within [expr {[figure $params $code 7 gain_db] - [figure $params 0 7 gain_db]}] 0.0 0.01] \
            [within [wrap [expr {[figure $params $code 7 phase_deg] - [figure $params 0 7 phase_deg] - 22.5 * $code}]] 0.0 0.1]
    }
} -result {{ok ok} {ok ok} {ok ok}}

# trim words

test trim-1 {bandwidth at words 0, 7 and 15 against the closed form within 1%} -body {
    set params [read_params typical.params]
    lmap word {0 7 15} {
        set expected [closed_pole_mhz $params 0 $word]
        within [figure typical.params 0 $word bw_mhz] $expected [expr {0.01 * $expected}]
    }
} -result {ok ok ok}

test trim-2 {the pole falls with the word} -body {
    expr {[figure typical.params 0 0 bw_mhz] > [figure typical.params 0 7 bw_mhz]
        && [figure typical.params 0 7 bw_mhz] > [figure typical.params 0 15 bw_mhz]}
} -result 1

# code-dependent loading

test loading-1 {code 2 follows Y_A(2) = Y_s + Y_c/2} -body {
    set params [read_params typical.params]
    lassign [closed_form $params 2 7 10e6] gain phase
    list [within [figure typical.params 2 7 gain_db] $gain 0.01] \
        [within [figure typical.params 2 7 phase_deg] $phase 0.1]
} -result {ok ok}

# Y_A(0) in place of Y_A(2) would read about 0.2 dB low, far outside the tolerance above.
test loading-2 {code 2 does not follow Y_A(0)} -body {
    set params [read_params typical.params]
    lassign [closed_form $params 2 7 10e6 [y_a $params 0 10e6]] gain
    expr {abs([figure typical.params 2 7 gain_db] - $gain) > 0.1}
} -result 1

test loading-3 {the pole at code 2 moves with Y_A(2)} -body {
    set expected [closed_pole_mhz [read_params typical.params] 2 7]
    within [figure typical.params 2 7 bw_mhz] $expected [expr {0.01 * $expected}]
} -result ok

# rotation lines

# Y(z, n, k, f) with z = a + jb over the n slices that are on, as {gain_db phase_deg}:
# I_y(0) z / 16 into (n / 16) Y_s + Y_c |z|^2 / 256 + Y_L(k, f)
proc closed_form_lines {params z n trim frequency} {
    lassign $z a b
    set load [expr {($a * $a + $b * $b) / 256.0}]
    set share [expr {$n / 16.0}]
    set y_a_re [expr {[dict get $params ys_re] * $share + [dict get $params yc_re] * $load}]
    set y_a_im [expr {([dict get $params ys_im] * $share + [dict get $params yc_im] * $load) \
        * $frequency / [dict get $params f_probe]}]
    set i_y [multiply [list [dict get $params iy_re] [dict get $params iy_im]] $z]
    set i_y [lmap part $i_y {expr {$part / 16.0}}]
    set y_l [y_l $params $trim $frequency]
    set y [divide $i_y [list [expr {$y_a_re + [lindex $y_l 0]}] [expr {$y_a_im + [lindex $y_l 1]}]]]
    lassign $y re im
    return [list [expr {20 * log10(hypot($re, $im) / [dict get $params v_inc])}] \
        [expr {atan2($im, $re) * 180 / $::pi}]]
}

# Gain and phase at 10 MHz, code 0, with the given decoder lines inverted on their way to the model
proc flipped {name mask} {
    set folder [file join [temporaryDirectory] runs]
    set compiled [temra::model::compile $folder]
    lassign [temra::model::tone_run $compiled [file join $::cases $name] 0 7 10e6 $folder +flip=$mask] u y
    return [list [expr {20 * log10([temra::measure::magnitude $y] / [temra::measure::magnitude $u])}] \
        [temra::measure::angle_deg $y]]
}

# The harness at code 0 with broken lines, samples from 400 to 600 ns. Returns the exit status,
# the output and the samples' file.
proc harness {name args} {
    set folder [file join [temporaryDirectory] runs]
    set compiled [temra::model::compile $folder]
    set samples [file join $folder broken.txt]
    file delete $samples
    set status [catch {exec vvp -n $compiled +temra_params=[file join $::cases $name] +code=0 +trim=7 \
        +tone=10e6 +settling=400e-9 +window=200e-9 +samples=$samples {*}$args 2>@1} output]
    return [list $status $output $samples]
}

# Code 0 puts slice 3 at rotation 0, on rot[12].
test lines-1 {a slice with every line low is cut off, with the gain and admittance of 15 slices} -body {
    set params [read_params typical.params]
    lassign [closed_form_lines $params {15 0} 15 7 10e6] gain phase
    lassign [flipped typical.params 1000] model_gain model_phase
    list [within $model_gain $gain 0.01] [within $model_phase $phase 0.1]
} -result {ok ok}

# Y_s scales with the slices that are on. Counting all sixteen would read about 0.2 dB lower.
test lines-2 {the cut-off slice takes its share of Y_s with it} -body {
    lassign [closed_form_lines [read_params typical.params] {15 0} 16 7 10e6] gain
    expr {abs([lindex [flipped typical.params 1000] 0] - $gain) > 0.1}
} -result 1

# Moved to rot[13] alone, slice 3 is at rotation 1 and z = 15 + j.
test lines-3 {one slice moved to rotation 1} -body {
    lassign [flipped no_loading.params 3000] gain phase
    list [within [expr {$gain - [figure no_loading.params 0 7 gain_db]}] [expr {20 * log10(hypot(15, 1) / 16.0)}] 0.01] \
        [within [expr {$phase - [figure no_loading.params 0 7 phase_deg]}] [expr {atan2(1, 15) * 180 / $pi}] 0.1]
} -result {ok ok}

test lines-4 {two lines high in one slice stop the model at its first step} -body {
    lassign [harness typical.params +flip=2000] status output
    list $status [regexp {FATAL: [^\n]*temra_model: slice 3 has 2 rotation lines high, 0011 \(rot\[15:12\]\), at 0.100 ns} $output]
} -result {1 1}

test lines-5 {an unknown line stops the model} -body {
    lassign [harness typical.params +unknown=1000] status output
    list $status [regexp {FATAL: [^\n]*temra_model: slice 3 has unknown rotation lines 000x \(rot\[15:12\]\) at 0.100 ns} $output]
} -result {1 1}

test lines-6 {a floating line stops the model} -body {
    lassign [harness typical.params +floating=2000] status output
    list $status [regexp {FATAL: [^\n]*temra_model: slice 3 has unknown rotation lines 00z1 \(rot\[15:12\]\) at 0.100 ns} $output]
} -result {1 1}

test lines-7 {the lines of a decoder never reset stop the model at slice 0} -body {
    lassign [harness typical.params +unknown=ffffffffffffffff] status output
    list $status [regexp {FATAL: [^\n]*temra_model: slice 0 has unknown rotation lines xxxx \(rot\[3:0\]\) at 0.100 ns} $output]
} -result {1 1}

# The lines break between two steps, and the next step is the first to see them.
test lines-8 {lines that break during a run stop it at the next step} -body {
    lassign [harness typical.params +unknown=100000 +break_ns=300.05] status output
    list $status [regexp {FATAL: [^\n]*temra_model: slice 5 has unknown rotation lines 000x \(rot\[23:20\]\) at 300.100 ns} $output]
} -result {1 1}

# With every slice off the load alone is left: no drive, and a decay of R_BB (C_0 + k C_u + C_x),
# 7.23 ns here against 3.7 ns with the array's Y_A still on the node.
test lines-9 {all slices off leave the load alone, decaying to zero} -body {
    set params [read_params typical.params]
    lassign [harness typical.params +flip=1111111111111111 +break_ns=500.05] status output samples
    set wave [temra::measure::read_wave $samples {bb_i bb_q}]
    set level {}
    foreach time {500e-9 510e-9 520e-9 590e-9} {
        set index [expr {int(round(($time - [dict get $wave start]) / [dict get $wave step]))}]
        lappend level [expr {hypot([lindex [temra::measure::column $wave bb_i] $index], \
            [lindex [temra::measure::column $wave bb_q] $index])}]
    }
    lassign $level before first second last
    set expected [expr {[dict get $params r_bb] * ([dict get $params c_0] + 7 * [dict get $params c_u] \
        + [dict get $params c_x])}]
    set measured [expr {10e-9 / log($first / $second)}]
    list $status [within [expr {$measured * 1e9}] [expr {$expected * 1e9}] 0.001] \
        [expr {$last < 1e-5 * $before}]
} -result {0 ok 1}

# The mute split of code 0 (slices 1 2 5 6 9 10 13 14 moved from rot[4s] to rot[4s + 2]) gives
# z = 0 with all sixteen slices on, so there is no drive and the node keeps the array's Y_s beside
# the load: a decay of (C_0 + k C_u + C_x + Im(Y_s) / (2 pi f_probe)) / (Re(Y_s) + 1/R_BB), about
# half the load's own.
test lines-10 {the mute split decays with every slice's admittance still on the node} -body {
    set params [read_params typical.params]
    lassign [harness typical.params +flip=0550055005500550 +break_ns=500.05] status output samples
    set wave [temra::measure::read_wave $samples {bb_i bb_q}]
    set level {}
    foreach time {500e-9 510e-9 520e-9 590e-9} {
        set index [expr {int(round(($time - [dict get $wave start]) / [dict get $wave step]))}]
        lappend level [expr {hypot([lindex [temra::measure::column $wave bb_i] $index], \
            [lindex [temra::measure::column $wave bb_q] $index])}]
    }
    lassign $level before first second last
    set capacitance [expr {[dict get $params c_0] + 7 * [dict get $params c_u] + [dict get $params c_x] \
        + [dict get $params ys_im] / (2 * $pi * [dict get $params f_probe])}]
    set conductance [expr {[dict get $params ys_re] + 1.0 / [dict get $params r_bb]}]
    set measured [expr {10e-9 / log($first / $second)}]
    list $status [within [expr {$measured * 1e9}] [expr {$capacitance / $conductance * 1e9}] 0.001] \
        [expr {$last < 1e-5 * $before}]
} -result {0 ok 1}

# input convention

# An RF tone 10 MHz below the LO has the usual envelope exp(-j 2 pi 10 MHz t). The model takes
# its conjugate, which turns at +10 MHz, and puts the tone at +10 MHz in y as the element does.
test convention-1 {a tone below the LO, entered as the conjugate envelope, gives the gain at +10 MHz} -body {
    set folder [file join [temporaryDirectory] runs]
    lassign [temra::model::tone_run [temra::model::compile $folder] [file join $cases typical.params] \
        0 7 10e6 $folder] u y image
    lassign [closed_form [read_params typical.params] 0 7 10e6] gain phase
    list [within [expr {20 * log10([temra::measure::magnitude $y] / [temra::measure::magnitude $u])}] $gain 0.01] \
        [within [temra::measure::angle_deg $y] $phase 0.1] \
        [expr {[temra::measure::magnitude $image] < 1e-6 * [temra::measure::magnitude $y]}]
} -result {ok ok 1}

# Fed without the conjugate, the same tone turns at -10 MHz and leaves at -10 MHz, the image
# of y, through the conjugate of the node's susceptance, so the wanted +10 MHz term is empty.
test convention-2 {the usual envelope of that tone lands on the image and leaves +10 MHz empty} -body {
    set folder [file join [temporaryDirectory] runs]
    lassign [temra::model::tone_run [temra::model::compile $folder] [file join $cases typical.params] \
        0 7 -10e6 $folder] u y wanted
    lassign [closed_form [read_params typical.params] 0 7 -10e6] gain phase
    list [within [expr {20 * log10([temra::measure::magnitude $y] / [temra::measure::magnitude $u])}] $gain 0.01] \
        [within [temra::measure::angle_deg $y] $phase 0.1] \
        [expr {[temra::measure::magnitude $wanted] < 1e-6 * [temra::measure::magnitude $y]}]
} -result {ok ok 1}

# command line

test command-1 {one line of figures} -body {
    command_line --params [file join $cases typical.params] --code 0 --trim 7 \
        --out [file join [temporaryDirectory] runs]
} -match regexp -result {^0 {model_gain_db=-?[0-9.]+ model_phase_deg=-?[0-9.]+ model_bw_mhz=[0-9.]+}$}

test command-2 {tones in the other order put the gain at 40 MHz and keep the pole} -body {
    set figures [temra::model::run [file join $cases typical.params] 0 7 \
        [file join [temporaryDirectory] runs] {40e6 10e6}]
    lassign [closed_form [read_params typical.params] 0 7 40e6] gain
    list [within [dict get $figures model_gain_db] $gain 0.01] \
        [within [dict get $figures model_bw_mhz] [figure typical.params 0 7 bw_mhz] 1e-6]
} -result {ok ok}

test command-3 {a missing option} -body {
    command_line --params [file join $cases typical.params] --code 0 --out [temporaryDirectory]
} -match glob -result {1 {Error: option --trim is missing*}}

test command-4 {a code out of range} -body {
    command_line --params [file join $cases typical.params] --code 16 --trim 7 --out [temporaryDirectory]
} -match glob -result {1 {Error: code must be an integer from 0 to 15, not '16'}}

test command-5 {one tone only} -body {
    command_line --params [file join $cases typical.params] --code 0 --trim 7 \
        --out [temporaryDirectory] --tones 10e6
} -match glob -result {1 {Error: two tones are needed*}}

test command-6 {a run that has not settled fails} -body {
    command_line --params [file join $cases slow_pole.params] --code 0 --trim 7 \
        --out [file join [temporaryDirectory] runs]
} -match glob -result {1 {Error: model run at code 0, trim word 7, 1e+07 Hz has not settled after 400 ns*}}

test command-7 {Icarus failing to start is an error} -body {
    temra::model::tone_run [file join [temporaryDirectory] absent.vvp] \
        [file join $cases typical.params] 0 7 10e6 [temporaryDirectory]
} -returnCodes error -match glob -result {model run at code 0, trim word 7, 1e+07 Hz failed: *absent.vvp*}

# bad parameter files, each stopping the model with its cause

proc bad_file {name} {
    command_line --params [file join $::cases $name] --code 0 --trim 7 \
        --out [file join [temporaryDirectory] runs]
}

test params-1 {a missing file} -body {
    bad_file absent.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */absent.params: cannot open the parameter file}}

test params-2 {a name missing} -body {
    bad_file missing_name.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */missing_name.params: c_x is missing}}

test params-3 {a garbled value} -body {
    bad_file garbled.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */garbled.params line 12: garbled value '0.76e-12e' for c_u}}

test params-4 {a repeated name} -body {
    bad_file repeated.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */repeated.params line 15: r_bb repeated, first given on line 10}}

test params-5 {an unknown name} -body {
    bad_file unknown.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */unknown.params line 15: unknown name r_load}}

test params-6 {r_bb of zero} -body {
    bad_file zero_r_bb.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */zero_r_bb.params line 10: r_bb must be above 0, not 0}}

test params-7 {a name with no value} -body {
    bad_file no_value.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */no_value.params line 11: no value for c_0}}

test params-8 {no conductance on the node} -body {
    bad_file no_conductance.params
} -match glob -result {1 {Error: model run * failed: FATAL: *temra_model: */no_conductance.params lines 5 and 7: Re(Y_A) + 1/r_bb is not above 0 at |z| = 0}}

# The model itself exits non-zero, not only the script around it.
test params-9 {Icarus exits non-zero on a bad file} -body {
    set compiled [temra::model::compile [file join [temporaryDirectory] runs]]
    catch {exec vvp -n $compiled +temra_params=[file join $cases unknown.params] +code=0 +trim=7 \
        +tone=10e6 +settling=400e-9 +window=200e-9 +samples=[file join [temporaryDirectory] bad.txt] 2>@1} output
    list [lindex $::errorCode 0] [regexp {unknown name r_load} $output]
} -result {CHILDSTATUS 1}

test params-10 {no parameter file named} -body {
    set compiled [temra::model::compile [file join [temporaryDirectory] runs]]
    catch {exec vvp -n $compiled +code=0 +trim=7 +tone=10e6 +settling=400e-9 +window=200e-9 \
        +samples=[file join [temporaryDirectory] bad.txt] 2>@1} output
    list [lindex $::errorCode 0] [regexp {temra_model: no parameter file, \+temra_params=PATH is not given} $output]
} -result {CHILDSTATUS 1}

# one-pole relation

proc one_pole {frequency pole} {
    return [expr {1.0 / sqrt(1.0 + ($frequency / $pole) ** 2)}]
}

test pole-1 {a 40 MHz pole from 10 and 40 MHz} -body {
    within [temra::model::pole_mhz 10e6 [one_pole 10e6 40e6] 40e6 [one_pole 40e6 40e6]] 40.0 1e-9
} -result ok

test pole-2 {the same with the tones swapped} -body {
    within [temra::model::pole_mhz 40e6 [one_pole 40e6 40e6] 10e6 [one_pole 10e6 40e6]] 40.0 1e-9
} -result ok

test pole-3 {a 25 MHz pole from 10 and 30 MHz at twice the level} -body {
    within [temra::model::pole_mhz 10e6 [expr {2 * [one_pole 10e6 25e6]}] 30e6 [expr {2 * [one_pole 30e6 25e6]}]] 25.0 1e-9
} -result ok

test pole-4 {a flat response fails} -body {
    temra::model::pole_mhz 10e6 1.0 40e6 1.0
} -returnCodes error -match glob -result {the response does not fall*}

test pole-5 {a rising response fails in either order} -body {
    list [catch {temra::model::pole_mhz 10e6 0.5 40e6 1.0}] [catch {temra::model::pole_mhz 40e6 1.0 10e6 0.5}]
} -result {1 1}

test pole-6 {a response falling faster than one pole fails} -body {
    temra::model::pole_mhz 10e6 1.0 40e6 0.2
} -returnCodes error -match glob -result {the response falls faster than one pole*}

test pole-7 {a garbled or zero level fails} -body {
    list [catch {temra::model::pole_mhz 10e6 abc 40e6 0.5}] [catch {temra::model::pole_mhz 10e6 1.0 40e6 0}]
} -result {1 1}

test pole-8 {equal frequencies fail} -body {
    temra::model::pole_mhz 10e6 1.0 10e6 0.5
} -returnCodes error -match glob -result {two responses at the same frequency*}

set failed $::tcltest::numTests(Failed)
file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
if {$failed > 0} {
    exit 1
}
