# Known-answer tests of the model parameter extraction

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl temra_model_params.tcl]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base temra_model_params_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]
set vdd 1.8
set v_inc 0.01
set f_lo 1.2e9
set v_probe 4e-3

# The circuit behind the synthetic files: a held current at +10 MHz, and an array that loads
# the nodes with a conductance and a capacitance that fall at code 2, into R_BB || C. The
# array's susceptance can carry a constant part B_0 as well (option b0 of held_file).
set iy0 {2.1e-4 -1.3e-4}
set array {0 {2.7e-3 1.1e-12} 2 {2.45e-3 0.9e-12}}
set r_bb 350.0
set c_0 14.3e-12
set c_u 0.766e-12
set c_x 0.515e-12
set word 7

# The gain that the circuit above has at code 0 and word 7, 10 MHz.
proc known_gain_db {} {
    set w [expr {2 * $::pi * 10e6}]
    lassign [dict get $::array 0] g c
    set total_re [expr {$g + 1.0 / $::r_bb}]
    set total_im [expr {$w * ($c + $::c_0 + $::word * $::c_u + $::c_x)}]
    lassign $::iy0 re im
    return [expr {20 * log10(hypot($re, $im) / hypot($total_re, $total_im) / $::v_inc)}]
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Files as ngspice's wrdata writes them with wr_singlescale and wr_vecnames

proc table_file {name names rows} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    set header [format " %-15s" [lindex $names 0]]
    foreach column [lrange $names 1 end] {
        append header [format " %-15s" $column]
    }
    puts $channel $header
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format "  %.10e" $value]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

# The held run: code 0 to 125 ns, code 2 after, 0.5 ns a sample, with probes at +20 and +40 MHz.
# The currents carry a 1 mA term at the LO, which the extraction must average away. Options
# change the current (current_scale), swap I and Q of the currents (swap), turn a probe to its
# negative frequency (probe_sign, second_sign) or add B_0 to the array's susceptance (b0).
proc held_file {name args} {
    set option [dict merge {current_scale 1.0 swap 0 probe_sign 1 second_sign 1 b0 0.0} $args]
    set step 0.5e-9
    set names {time i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn)
        v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)}
    set rows {}
    for {set n 0} {$n <= 502} {incr n} {
        set t [expr {$n * $step}]
        set code [expr {$t < 125e-9 ? 0 : 2}]
        lassign [dict get $::array $code] g c

        # wanted term, image, offset and probe response
        set iy [expr {$code == 0 ? $::iy0 : [multiply $::iy0 {0.5 0.5}]}]
        set tone [list [expr {cos(2 * $::pi * 10e6 * $t)}] [expr {sin(2 * $::pi * 10e6 * $t)}]]
        set current [multiply $iy $tone]
        set image [multiply {3e-5 1e-5} [list [expr {cos(2 * $::pi * 10e6 * $t)}] [expr {-sin(2 * $::pi * 10e6 * $t)}]]]
        set probe {0.0 0.0}
        set response {0.0 0.0}
        foreach frequency {20e6 40e6} sign [list [dict get $option probe_sign] [dict get $option second_sign]] {
            set angle [expr {$sign * 2 * $::pi * $frequency * $t}]
            set voltage [list [expr {$::v_probe * cos($angle)}] [expr {$::v_probe * sin($angle)}]]
            set admittance [list $g [expr {[dict get $option b0] + 2 * $::pi * $frequency * $c}]]
            set probe [lmap a $probe b $voltage {expr {$a + $b}}]
            set response [lmap a $response b [multiply $admittance $voltage] {expr {$a + $b}}]
        }
        lassign $current re im
        lassign $image image_re image_im
        lassign $response response_re response_im
        set switching [expr {1e-3 * cos(2 * $::pi * $::f_lo * $t + 0.3)}]
        set re [expr {[dict get $option current_scale] * $re + $image_re - $response_re + 2e-5 + $switching}]
        set im [expr {[dict get $option current_scale] * $im + $image_im - $response_im - 1e-5 - $switching}]
        if {[dict get $option swap]} {
            lassign [list $im $re] re im
        }

        # four nodes, with a common-mode current that the mode rejects
        set common [expr {4e-5 + 1e-5 * sin(2 * $::pi * 30e6 * $t)}]
        lassign $probe v_re v_im
        set row [list $t [expr {$common + $re / 2}] [expr {$common - $re / 2}] \
            [expr {$common + $im / 2}] [expr {$common - $im / 2}] \
            [expr {$v_re / 2}] [expr {-$v_re / 2}] [expr {$v_im / 2}] [expr {-$v_im / 2}]]
        lappend row 0.0 [expr {$code == 2 ? $::vdd : 0.0}] 0.0 0.0 $::vdd
        lappend rows $row
    }
    return [table_file $name $names $rows]
}

# The load at every word, 10 MHz. A bump can be added to one word's capacitance.
proc load_file {name {bump_word -1} {bump 0.0}} {
    set names [list frequency]
    set row [list 10e6]
    for {set k 0} {$k < 16} {incr k} {
        lappend names y_re_$k y_im_$k
        set c [expr {$::c_0 + $k * $::c_u + ($k == $bump_word ? $bump : 0.0)}]
        lappend row [expr {1.0 / $::r_bb}] [expr {2 * $::pi * 10e6 * $c}]
    }
    return [table_file $name $names [list $row]]
}

proc spice_file {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set core_text "cw_bb_ip bb_ip vss 15f\ncw_bb_qp bb_qp vss 15f\ncw_bb_in bb_in vss 15f\ncw_bb_qn bb_qn vss 15f\n"
set element_text "cload_ip bb_ip 0 0.5p\ncload_qp bb_qp 0 0.5p\ncload_in bb_in 0 0.5p\ncload_qn bb_qn 0 0.5p\n"

# The gain at code 0 and word 7 from a held file and a load file.
proc extracted_gain_db {held_path load_path} {
    set held [temra::model_params::held $held_path $::f_lo]
    set load [temra::model_params::load $load_path]
    set core [spice_file core.sp $::core_text]
    set element [spice_file element.inc $::element_text]
    set c_x [temra::model_params::fixed_capacitance $core $element]
    set parameters [temra::model_params::parameters $held $load $c_x $::v_inc $::f_lo]
    return [dict get [temra::model_params::response $parameters $::word 10e6] gain_db]
}

set held_good [held_file held_good.txt]
set load_good [load_file load_good.txt]

# Known answer

test gain-known {the extracted gain is the circuit's within 0.01 dB} -body {
    expr {abs([extracted_gain_db $held_good $load_good] - [known_gain_db]) < 0.01}
} -result 1

test gain-doubled {a doubled current reads 6.02 dB high, so the 0.01 dB check fails} -body {
    set gain [extracted_gain_db [held_file held_double.txt current_scale 2.0] $load_good]
    format %.2f [expr {$gain - [known_gain_db]}]
} -result 6.02

test gain-halved {a halved current reads 6.02 dB low} -body {
    set gain [extracted_gain_db [held_file held_half.txt current_scale 0.5] $load_good]
    format %.2f [expr {$gain - [known_gain_db]}]
} -result -6.02

test admittance-split {Y_s and Y_c from codes 0 and 2} -body {
    set held [temra::model_params::held $held_good $f_lo]
    set load [temra::model_params::load $load_good]
    set parameters [temra::model_params::parameters $held $load 0.0 $v_inc $f_lo]
    set w [expr {2 * $pi * 20e6}]
    list [format %.4f [expr {[dict get $parameters ys_re] * 1e3}]] \
        [format %.4f [expr {[dict get $parameters yc_re] * 1e3}]] \
        [format %.4f [expr {[dict get $parameters ys_im] / $w * 1e12}]] \
        [format %.4f [expr {[dict get $parameters yc_im] / $w * 1e12}]]
} -result {2.2000 0.5000 0.7000 0.4000}

# With B_0 in the susceptance the model carries C_A + B_0 / (2 pi 50 MHz), and keeps the
# conductance.
test admittance-b0 {the equivalent capacitance of a susceptance with a constant part} -body {
    set held [temra::model_params::held [held_file held_b0.txt b0 -0.16e-3] $f_lo]
    set w [expr {2 * $pi * 20e6}]
    lassign [dict get $held ya0] re im
    lassign [dict get $held ya2] re2 im2
    list [format %.4f [expr {$re * 1e3}]] [format %.4f [expr {$im / $w * 1e12}]] \
        [format %.4f [expr {$re2 * 1e3}]] [format %.4f [expr {$im2 / $w * 1e12}]]
} -result [list 2.7000 [format %.4f [expr {1.1 - 0.16e-3 / (2 * $pi * 50e6) * 1e12}]] \
    2.4500 [format %.4f [expr {0.9 - 0.16e-3 / (2 * $pi * 50e6) * 1e12}]]]

test admittance-probes {each probe's own admittance is kept} -body {
    set held [temra::model_params::held [held_file held_b0.txt b0 -0.16e-3] $f_lo]
    lmap name {ya0_at_20 ya0_at_40 ya2_at_40} {
        lassign [dict get $held $name] re im
        format "%.4f %.4f" [expr {$re * 1e3}] [expr {$im * 1e3}]
    }
} -result [list [format "2.7000 %.4f" [expr {(-0.16e-3 + 2 * $pi * 20e6 * 1.1e-12) * 1e3}]] \
    [format "2.7000 %.4f" [expr {(-0.16e-3 + 2 * $pi * 40e6 * 1.1e-12) * 1e3}]] \
    [format "2.4500 %.4f" [expr {(-0.16e-3 + 2 * $pi * 40e6 * 0.9e-12) * 1e3}]]]

# The one-pole fit at 10 and 40 MHz of the circuit with B_0, at code 0 and word 7, against the
# pole of the extracted parameters. The first probe alone puts the pole more than 2% high.
proc circuit_pole_mhz {b0} {
    lassign [dict get $::array 0] g c
    set total [expr {$c + $::c_0 + $::word * $::c_u + $::c_x}]
    foreach frequency {10e6 40e6} {
        set w [expr {2 * $::pi * $frequency}]
        lappend size [expr {hypot($g + 1.0 / $::r_bb, $b0 + $w * $total)}]
    }
    set r [expr {([lindex $size 1] / [lindex $size 0]) ** 2}]
    return [expr {sqrt((1600.0 - 100.0 * $r) / ($r - 1.0))}]
}

proc extracted_pole_mhz {held} {
    set load [temra::model_params::load $::load_good]
    set parameters [temra::model_params::parameters $held $load $::c_x $::v_inc $::f_lo]
    return [expr {[dict get [temra::model_params::response $parameters $::word 10e6] bw_hz] / 1e6}]
}

# The conductance is left as measured, which puts the pole 0.5% high here. Without the B_0 term
# it reads 1.9% low, and with the term doubled 3.0% high.
test admittance-pole {with B_0 the model's pole is the circuit's within 1%} -body {
    set held [temra::model_params::held [held_file held_b0.txt b0 -0.16e-3] $f_lo]
    set expected [circuit_pole_mhz -0.16e-3]
    set error [expr {[extracted_pole_mhz $held] / $expected - 1}]
    list [expr {abs($error) < 0.01}] [expr {$expected > 35.0 && $expected < 50.0}]
} -result {1 1}

test admittance-pole-first {the first probe alone puts the pole more than 2% high} -body {
    set held [temra::model_params::held [held_file held_b0.txt b0 -0.16e-3] $f_lo]
    foreach code {0 2} {
        dict set held ya$code [dict get $held ya${code}_at_20]
    }
    expr {[extracted_pole_mhz $held] / [circuit_pole_mhz -0.16e-3] - 1 > 0.02}
} -result 1

test probe-amplitude {the probe is read from the file} -body {
    format %.6f [expr {[dict get [temra::model_params::held $held_good $f_lo] v_probe] * 1e3}]
} -result 4.000000

test lo-span {three LO periods of 1.2 GHz are five samples of 0.5 ns} -body {
    temra::model_params::lo_samples [dict create file test step 0.5e-9] $f_lo
} -result 5

test lo-span-none {a step that fits no whole number of LO periods fails} -body {
    temra::model_params::lo_samples [dict create file test step 0.7e-9] $f_lo
} -returnCodes error -match glob -result {test: no whole number of LO periods*}

test lo-average {the LO term left after the average is under 1 nA} -body {
    set names {time i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn)}
    set rows {}
    for {set n 0} {$n < 40} {incr n} {
        set t [expr {$n * 0.5e-9}]
        set value [expr {1e-3 * cos(2 * $pi * $f_lo * $t + 0.3)}]
        lappend rows [list $t $value [expr {-$value}] 0.0 0.0]
    }
    set wave [temra::measure::read_wave [table_file lo.txt $names $rows] [lrange $names 1 end]]
    set averaged [temra::model_params::lo_average $wave {i(vhold_ip)} 0 36 5]
    expr {[tcl::mathfunc::max {*}[lmap value [dict get $averaged columns i(vhold_ip)] {expr {abs($value)}}]] < 1e-9}
} -result 1

# Wrong wiring

test swapped-iq {I and Q of the currents swapped give a gain off by more than 1 dB} -body {
    set gain [extracted_gain_db [held_file held_swapped.txt swap 1] $load_good]
    expr {abs($gain - [known_gain_db]) > 1.0}
} -result 1

test probe-negative {a probe at -20 MHz is refused} -body {
    temra::model_params::held [held_file held_negative.txt probe_sign -1] $f_lo
} -returnCodes error -match glob -result {*is not a +2e+07 Hz phasor in the wanted mode*}

test probe-negative-second {a second probe at -40 MHz is refused} -body {
    temra::model_params::held [held_file held_negative_second.txt second_sign -1] $f_lo
} -returnCodes error -match glob -result {*is not a +4e+07 Hz phasor in the wanted mode*}

# Bad files

test held-missing {a missing file fails} -body {
    temra::model_params::held [file join [temporaryDirectory] nothing.txt] $f_lo
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test held-missing-column {a missing column fails} -body {
    set channel [open $held_good r]
    set text [read $channel]
    close $channel
    set path [spice_file held_column.txt [string map {i(vhold_qn) i(vhold_xx)} $text]]
    temra::model_params::held $path $f_lo
} -returnCodes error -match glob -result {*missing column i(vhold_qn)}

test held-garbled {a garbled number fails} -body {
    set channel [open $held_good r]
    set lines [split [read $channel] \n]
    close $channel
    set row [lindex $lines 40]
    lset lines 40 [regsub {\S+$} $row 1.8e+0x]
    temra::model_params::held [spice_file held_garbled.txt [join $lines \n]] $f_lo
} -returnCodes error -match glob -result {*line 41: garbled number '1.8e+0x' in column v(vdd)}

test load-missing {a missing load file fails} -body {
    temra::model_params::load [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test load-missing-column {a load file short of one word fails} -body {
    set channel [open $load_good r]
    set text [read $channel]
    close $channel
    temra::model_params::load [spice_file load_column.txt [string map {y_im_15 y_im_16} $text]]
} -returnCodes error -match glob -result {*missing column y_im_15}

test load-garbled {a garbled load value fails} -body {
    set channel [open $load_good r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 1 [regsub {\S+$} [lindex $lines 1] nan]
    temra::model_params::load [spice_file load_garbled.txt [join $lines \n]]
} -returnCodes error -match glob -result {*garbled number 'nan' in column y_im_15}

# Load line

test load-line {R_BB, C_0 and C_u of a straight line} -body {
    set load [temra::model_params::load $load_good]
    list [format %.3f [dict get $load r_bb]] [format %.4f [expr {[dict get $load c_0] * 1e12}]] \
        [format %.4f [expr {[dict get $load c_u] * 1e12}]] [format %.4f [expr {[dict get $load residual] * 1e12}]]
} -result {350.000 14.3000 0.7660 0.0000}

# A bump b at an end word leaves b (1 - 1/16 - 7.5^2/340) on the line, 0.1544 pF for 0.2 pF.
test load-residual-first {a bump at word 0 is the worst residual} -body {
    set load [temra::model_params::load [load_file load_first.txt 0 0.2e-12]]
    format %.4f [expr {[dict get $load residual] * 1e12}]
} -result 0.1544

test load-residual-last {the same bump at word 15 reads the same} -body {
    set load [temra::model_params::load [load_file load_last.txt 15 0.2e-12]]
    format %.4f [expr {[dict get $load residual] * 1e12}]
} -result 0.1544

# Fixed capacitance

test fixed-known {the wire estimate and the next stage add up} -body {
    set core [spice_file core.sp $core_text]
    set element [spice_file element.inc $element_text]
    format %.4f [expr {[temra::model_params::fixed_capacitance $core $element] * 1e12}]
} -result 0.5150

test fixed-project {the project's own files are read} -body {
    set value [temra::model_params::fixed_capacitance [file join $here .. spice temra_core.sp] \
        [file join $here .. benches element.inc]]
    expr {$value > 0 && $value < 10e-12}
} -result 1

test fixed-missing-card {a node without its card fails} -body {
    set core [spice_file core_short.sp [string map {cw_bb_qn cw_bb_xx} $core_text]]
    set element [spice_file element.inc $element_text]
    temra::model_params::fixed_capacitance $core $element
} -returnCodes error -match glob -result {*expected one card cw_bb_qn, found 0}

test fixed-unequal {nodes with unequal cards fail} -body {
    set core [spice_file core_unequal.sp [string map {"qp vss 15f" "qp vss 25f"} $core_text]]
    set element [spice_file element.inc $element_text]
    temra::model_params::fixed_capacitance $core $element
} -returnCodes error -match glob -result {*differ*}

test fixed-missing-file {a missing file fails} -body {
    temra::model_params::fixed_capacitance [file join [temporaryDirectory] nothing.sp] \
        [spice_file element.inc $element_text]
} -returnCodes error -match glob -result {cannot read*nothing.sp*}

test spice-value {scale letters} -body {
    lmap text {15f 0.5p 1.2meg 3k 2 4.7nF} {format %.4g [temra::model_params::spice_value $text test]}
} -result {1.5e-14 5e-13 1.2e+06 3000 2 4.7e-09}

# Parameter file

test write-all-names {the file holds the thirteen names once each} -body {
    set held [temra::model_params::held $held_good $f_lo]
    set load [temra::model_params::load $load_good]
    set parameters [temra::model_params::parameters $held $load $c_x $v_inc $f_lo]
    set path [file join [temporaryDirectory] written.params]
    temra::model_params::write $path $parameters {{a test}}
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [lindex $lines 0] [lsort [lmap line [lrange $lines 1 end] {lindex $line 0}]]
} -result {{# a test} {c_0 c_u c_x f_lo f_probe iy_im iy_re r_bb v_inc yc_im yc_re ys_im ys_re}}

# Core on transistors

# The core's run at code 0, 50 ps a sample, with tones at +10 and +40 MHz in y through a
# 38 MHz pole, each with a DC offset and an image. Options change the length (stop), scale
# the +10 MHz term (scale), swap I and Q (swap) or set the code bits (code).
set core_pole 38e6
set core_h10 0.0431
proc core_level {frequency} {
    return [expr {$::core_h10 * sqrt(1.0 + (10e6 / $::core_pole) ** 2) / sqrt(1.0 + ($frequency / $::core_pole) ** 2)}]
}

proc core_file {name args} {
    set option [dict merge {stop 80e-9 scale 1.0 swap 0 code 0} $args]
    set step 50e-12
    set names {time v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)}
    set terms [list [list 10e6 [expr {[dict get $option scale] * [core_level 10e6]}] 0.4] \
        [list 40e6 [core_level 40e6] -1.1] {-10e6 0.0005 2.0} {-40e6 0.0003 0.7} {0.0 0.002 0.0}]
    set bits [lmap bit {0 1 2 3} {expr {([dict get $option code] >> $bit) & 1 ? $::vdd : 0.0}}]
    set rows {}
    set count [expr {int(round([dict get $option stop] / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        set re 0.0
        set im 0.0
        foreach term $terms {
            lassign $term frequency size phase
            set angle [expr {2 * $::pi * $frequency * $t + $phase}]
            set re [expr {$re + $size * cos($angle)}]
            set im [expr {$im + $size * sin($angle)}]
        }
        if {[dict get $option swap]} {
            lassign [list $im $re] re im
        }
        lappend rows [concat [list $t [expr {$re / 2}] [expr {$im / 2}] [expr {-$re / 2}] [expr {-$im / 2}]] \
            $bits [list $::vdd]]
    }
    return [table_file $name $names $rows]
}

set core_good [core_file core_good.txt]

test core-known {gain and bandwidth of the core's two-tone run} -body {
    set bandwidth [temra::model_params::core_bandwidth $core_good $vdd $v_inc]
    list [format %.4f [temra::model_params::core_gain $core_good $vdd $v_inc]] \
        [format %.3f [dict get $bandwidth bw_mhz]] \
        [format %.4f [expr {[dict get $bandwidth h10_db] - [dict get $bandwidth h40_db]}]]
} -result [list [format %.4f [expr {20 * log10($core_h10 / $v_inc)}]] 38.000 \
    [format %.4f [expr {20 * log10($core_h10 / [core_level 40e6])}]]]

test core-doubled {a doubled +10 MHz term reads 6.02 dB more} -body {
    set gain [temra::model_params::core_gain [core_file core_double.txt scale 2.0] $vdd $v_inc]
    format %.4f [expr {$gain - 20 * log10($core_h10 / $v_inc)}]
} -result 6.0206

# Over half a period of 10 MHz, the conv bench's fit of DC and +-10 MHz alone takes part of
# the 40 MHz tone for the wanted term.
test core-leak {the conv bench's own fit would read the gain off by more than 0.05 dB} -body {
    set wave [temra::measure::read_wave $core_good [temra::measure::bb_names]]
    set y [temra::measure::tone_term $wave 501 1000]
    set gain [expr {20 * log10([temra::measure::magnitude $y] / $v_inc)}]
    set error [expr {$gain - [temra::model_params::core_gain $core_good $vdd $v_inc]}]
    expr {abs($error) > 0.05}
} -result 1

test core-swapped {I and Q swapped leave only the image at +10 MHz} -body {
    set gain [temra::model_params::core_gain [core_file core_swapped.txt swap 1] $vdd $v_inc]
    expr {$gain < 20 * log10($core_h10 / $v_inc) - 20}
} -result 1

test core-short {a run that ends before 75 ns fails} -body {
    temra::model_params::core_gain [core_file core_short.txt stop 70e-9] $vdd $v_inc
} -returnCodes error -match glob -result {*code 0 ends at 70.000 ns, before the 75 ns of the gain window}

test core-short-bandwidth {a run of 75 ns leaves no room for the bandwidth's window} -body {
    temra::model_params::core_bandwidth [core_file core_75.txt stop 75e-9] $vdd $v_inc
} -returnCodes error -match glob -result {*less than the 80 ns of window and settling}

test core-code {a run at code 2 fails} -body {
    temra::model_params::core_gain [core_file core_code2.txt code 2] $vdd $v_inc
} -returnCodes error -match glob -result {*no segment at code 0}

test core-code-bandwidth {the bandwidth of a run at code 2 fails} -body {
    temra::model_params::core_bandwidth [core_file core_code2.txt code 2] $vdd $v_inc
} -returnCodes error -match glob -result {*applies codes 2, not 0}

test core-missing-column {a missing column fails} -body {
    set channel [open $core_good r]
    set text [read $channel]
    close $channel
    temra::model_params::core_gain [spice_file core_column.txt [string map {v(bb_qn) v(bb_xx)} $text]] $vdd $v_inc
} -returnCodes error -match glob -result {*missing column v(bb_qn)}

test core-missing {a missing file fails} -body {
    temra::model_params::core_gain [file join [temporaryDirectory] nothing.txt] $vdd $v_inc
} -returnCodes error -match glob -result {*nothing.txt: no such file}

test error-pct {the model's bandwidth against the core's, in both orders} -body {
    list [format %.4f [temra::model_params::error_pct 42.0 40.0]] \
        [format %.4f [temra::model_params::error_pct 40.0 42.0]]
} -result {5.0000 -4.7619}

test error-pct-bad {a zero or garbled bandwidth fails} -body {
    list [catch {temra::model_params::error_pct 40.0 0}] [catch {temra::model_params::error_pct abc 40.0}]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
