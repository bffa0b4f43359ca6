#!/usr/bin/env tclsh
# Temra model parameters from the block runs

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] temra_measure.tcl]

namespace eval temra::model_params {
    variable tone 10e6
    variable probe 20e6
    variable second_probe 40e6

    # Each code is read over 100 ns, whole periods of every term, which lie 10 MHz apart. Over
    # 50 ns, small terms at other multiples of 10 MHz (about 3% of the probes' response) leaked
    # into the fit and moved Y_A by up to 10% and I_y by 0.3 dB as the window moved by a few ns.
    variable settling 25e-9
    variable window 100e-9

    # Each probe must be a pure phasor at its + frequency. A part at its - frequency this large
    # means that the hold sources are not in the wanted mode.
    variable probe_purity 0.01

    variable held_columns {i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn)}
    variable node_columns {v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)}
    variable words 16
    variable pi [expr {acos(-1.0)}]

    variable names {v_inc iy_re iy_im ys_re ys_im yc_re yc_im f_probe r_bb c_0 c_u c_x f_lo}

    # The core's gain is read where the conv bench reads it, over the 50 ns that end at 75 ns.
    variable conv_end 75e-9
}

proc temra::model_params::fail {message} {
    return -code error -errorcode {TEMRA MODEL_PARAMS} $message
}

# Complex numbers as {re im}

proc temra::model_params::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc temra::model_params::scale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc temra::model_params::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        fail "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc temra::model_params::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# Held currents

# The number of samples in the shortest whole number of LO periods, at most ten periods.
proc temra::model_params::lo_samples {wave f_lo} {
    set step [dict get $wave step]
    for {set periods 1} {$periods <= 10} {incr periods} {
        set samples [expr {$periods / ($f_lo * $step)}]
        if {abs($samples - round($samples)) < 1e-6 * $samples} {
            return [expr {int(round($samples))}]
        }
    }
    fail "[dict get $wave file]: no whole number of LO periods of [format %.6g $f_lo] Hz up to ten\
        fits the step of [format %.6g $step] s"
}

# The columns averaged over a whole number of LO periods, as a wave that starts at sample
# first. The held nodes pass the switching current at the LO and its harmonics straight
# through, a hundred times the probe's response, and the fit over 50 ns leaks enough of it to
# swing Y_A by its own size, so the average removes it first. Each averaged sample stands at
# the middle of its span.
proc temra::model_params::lo_average {wave columns first count span} {
    set step [dict get $wave step]
    set averaged [dict create]
    foreach name $columns {
        set values [lrange [temra::measure::column $wave $name] $first [expr {$first + $count + $span - 2}]]
        set sum 0.0
        foreach value [lrange $values 0 [expr {$span - 1}]] {
            set sum [expr {$sum + $value}]
        }
        set out [list [expr {$sum / $span}]]
        foreach old [lrange $values 0 end-$span] new [lrange $values $span end] {
            set sum [expr {$sum + $new - $old}]
            lappend out [expr {$sum / $span}]
        }
        dict set averaged $name $out
    }
    set start [expr {[dict get $wave start] + ($first + ($span - 1) / 2.0) * $step}]
    return [dict create file [dict get $wave file] start $start step $step count $count columns $averaged]
}

# The gain of that average at a frequency, a real number because the span is centred.
proc temra::model_params::average_gain {frequency step span} {
    variable pi
    set x [expr {$pi * $frequency * $step}]
    if {$x == 0} {
        return 1.0
    }
    return [expr {sin($span * $x) / ($span * sin($x))}]
}

# The fit terms of (ip - in) + j (qp - qn) for four columns over a window.
proc temra::model_params::mode_terms {wave columns frequencies first count} {
    set last [expr {$first + $count - 1}]
    foreach name $columns {
        lappend slices [lrange [temra::measure::column $wave $name] $first $last]
    }
    lassign $slices ip in qp qn
    set re [lmap a $ip b $in {expr {$a - $b}}]
    set im [lmap a $qp b $qn {expr {$a - $b}}]
    return [temra::measure::least_squares $wave $frequencies $first $re $im]
}

# Reads the transient of the array with its nodes held and returns I_y at code 0 and Y_A at
# codes 0 and 2, each as {re im}. Y_A(m, f) is minus the current at +f over the voltage at +f,
# both taken from the file at each probe, so a probe in the wrong mode is caught here. The
# window is the last 100 ns of each code after averaging, and the average reaches one span
# further back into the settling time. ya0 and ya2 are the admittances that the model carries
# (equivalent), and ya0_at_F and ya2_at_F those measured at each probe F in MHz.
proc temra::model_params::held {file f_lo {vdd {}}} {
    variable tone
    variable probe
    variable second_probe
    variable settling
    variable window
    variable probe_purity
    variable held_columns
    variable node_columns
    set names [concat $held_columns $node_columns $temra::measure::code_columns ?v(vdd)]
    set wave [temra::measure::read_wave $file $names]
    set segments [temra::measure::segments $wave $vdd]
    set probes [list $probe $second_probe]
    set frequencies [list 0.0 $tone -$tone]
    foreach frequency $probes {
        lappend frequencies $frequency -$frequency
    }
    set step [dict get $wave step]
    set span [lo_samples $wave $f_lo]

    set result {}
    foreach code {0 2} {
        set segment [temra::measure::find_code $wave $segments $code]
        lassign [temra::measure::window $wave $segment [expr {$window + $span * $step}] \
            [expr {$settling - $span * $step}]] first count
        set count [expr {$count - $span + 1}]
        set averaged [lo_average $wave [concat $held_columns $node_columns] $first $count $span]
        set current [mode_terms $averaged $held_columns $frequencies 0 $count]
        set voltage [mode_terms $averaged $node_columns $frequencies 0 $count]

        # probes in the wanted mode
        set admittances {}
        foreach frequency $probes {
            set wanted [temra::measure::term $voltage $frequencies $frequency]
            set image [temra::measure::term $voltage $frequencies -$frequency]
            if {[magnitude $wanted] == 0 || [magnitude $image] > $probe_purity * [magnitude $wanted]} {
                fail "$file: the probe at code $code is not a +[format %.6g $frequency] Hz phasor\
                    in the wanted mode ([format %.4g [magnitude $wanted]] V at +,\
                    [format %.4g [magnitude $image]] V at -[format %.6g $frequency] Hz)"
            }
            set admittance [scale [divide [temra::measure::term $current $frequencies $frequency] $wanted] -1.0]
            dict set result ya${code}_at_[format %g [expr {$frequency / 1e6}]] $admittance
            lappend admittances $admittance
        }
        dict set result ya$code [equivalent {*}$admittances]
        if {$code == 0} {
            set term [temra::measure::term $current $frequencies $tone]
            dict set result iy [scale $term [expr {1.0 / [average_gain $tone $step $span]}]]
            dict set result v_probe [expr {[magnitude [temra::measure::term $voltage $frequencies $probe]] \
                / [average_gain $probe $step $span]}]
        }
    }
    if {[magnitude [dict get $result iy]] == 0} {
        fail "$file: no +[format %.6g $tone] Hz current at code 0"
    }
    return $result
}

# The admittance that the one-pole model carries, from Y_A at the two probes, as {re im} with
# the imaginary part at the first probe. The array's susceptance is not a plain capacitance:
# over the band it follows B_0 + 2 pi f C_A with a negative B_0, so Im(Y_A) / (2 pi f) grows
# with frequency and a probe at one frequency misses part of C_A. The model carries the
# capacitance whose one-pole fit at the bandwidth's two tones f_1 and f_2 is that of
# B_0 + 2 pi f C_A, which is C_A + B_0 / (2 pi (f_1 + f_2)) to first order in B_0. The
# conductance is the first probe's.
proc temra::model_params::equivalent {first second} {
    variable probe
    variable second_probe
    variable pi
    set omega_1 [expr {2 * $pi * $probe}]
    set omega_2 [expr {2 * $pi * $second_probe}]
    set capacitance [expr {([lindex $second 1] - [lindex $first 1]) / ($omega_2 - $omega_1)}]
    set b_0 [expr {[lindex $first 1] - $omega_1 * $capacitance}]
    set tones [expr {2 * $pi * ($temra::measure::tone + $temra::measure::second_tone)}]
    return [list [lindex $first 0] [expr {$omega_1 * ($capacitance + $b_0 / $tones)}]]
}

# Baseband load

# Reads the AC run of the load at every trim word (columns y_re_K and y_im_K, the admittance
# of one node at word K). Returns r_bb (mean over the words), r_spread (largest less smallest),
# c (one a word), c_0, c_u and residual (the worst distance from the straight line).
proc temra::model_params::load {file} {
    variable words
    variable pi
    set names {}
    for {set word 0} {$word < $words} {incr word} {
        lappend names y_re_$word y_im_$word
    }
    set table [temra::measure::read_table $file frequency $names]
    set frequencies [dict get $table scale]
    if {[llength $frequencies] != 1} {
        fail "$file: expected one frequency, found [llength $frequencies]"
    }
    set frequency [lindex $frequencies 0]
    if {!($frequency > 0)} {
        fail "$file: frequency $frequency is not positive"
    }
    set columns [dict get $table columns]

    set resistances {}
    set capacitances {}
    for {set word 0} {$word < $words} {incr word} {
        set conductance [lindex [dict get $columns y_re_$word] 0]
        set susceptance [lindex [dict get $columns y_im_$word] 0]
        if {!($conductance > 0) || !($susceptance > 0)} {
            fail "$file: word $word has Y = $conductance + j $susceptance S, not a resistor and a\
                capacitor to ground"
        }
        lappend resistances [expr {1.0 / $conductance}]
        lappend capacitances [expr {$susceptance / (2 * $pi * $frequency)}]
    }
    set r_bb [expr {[tcl::mathop::+ {*}$resistances] / $words}]
    set r_spread [expr {[tcl::mathfunc::max {*}$resistances] - [tcl::mathfunc::min {*}$resistances]}]

    # straight line over the words
    set mean_k [expr {($words - 1) / 2.0}]
    set mean_c [expr {[tcl::mathop::+ {*}$capacitances] / $words}]
    set sxy 0.0
    set sxx 0.0
    set word 0
    foreach c $capacitances {
        set sxy [expr {$sxy + ($word - $mean_k) * ($c - $mean_c)}]
        set sxx [expr {$sxx + ($word - $mean_k) ** 2}]
        incr word
    }
    set c_u [expr {$sxy / $sxx}]
    set c_0 [expr {$mean_c - $c_u * $mean_k}]
    set residual 0.0
    set word 0
    foreach c $capacitances {
        set residual [expr {max($residual, abs($c - $c_0 - $c_u * $word))}]
        incr word
    }
    if {!($c_0 > 0) || $c_u < 0} {
        fail "$file: the line C = $c_0 + k $c_u F is not a trimmed capacitor"
    }
    return [dict create frequency $frequency r_bb $r_bb r_spread $r_spread c $capacitances \
        c_0 $c_0 c_u $c_u residual $residual]
}

# Core on transistors

# The core's gain from its run at code 0 with tones at +10 and +40 MHz in y. The fit holds the
# 40 MHz terms as well, because over half a period of the 10 MHz tone they are not orthogonal
# to it.
proc temra::model_params::core_gain {file vdd v_inc} {
    variable conv_end
    set tone $temra::measure::tone
    set second $temra::measure::second_tone
    set wave [temra::measure::read_wave $file [temra::measure::bb_names]]
    set segment [temra::measure::find_code $wave [temra::measure::segments $wave $vdd] 0]

    set end [expr {[temra::measure::samples $wave [expr {$conv_end - [dict get $wave start]}]] + 1}]
    if {[dict get $segment end] < $end} {
        fail "$file: code 0 ends at [temra::measure::ns $wave [expr {[dict get $segment end] - 1}]] ns, before\
            the [format %.0f [expr {$conv_end * 1e9}]] ns of the gain window"
    }
    dict set segment end $end
    lassign [temra::measure::window $wave $segment $temra::measure::window \
        $temra::measure::settling] first count
    set frequencies [list 0.0 $tone -$tone $second -$second]
    set terms [temra::measure::baseband_terms $wave $frequencies $first $count]
    set level [temra::measure::magnitude [temra::measure::term $terms $frequencies $tone]]
    return [temra::measure::db [expr {$level / $v_inc}] "the core's +10 MHz term at code 0"]
}

# The core's bandwidth from the same run, the bandwidth bench's one-pole fit over that bench's
# own window. Returns bw_mhz, h10_db and h40_db.
proc temra::model_params::core_bandwidth {file vdd v_inc} {
    set bandwidth [temra::measure::bandwidth $file --vdd $vdd --v_inc $v_inc --codes 0]
    return [dict create bw_mhz [dict get $bandwidth bw_code0_mhz] \
        h10_db [dict get $bandwidth h10_db_0] h40_db [dict get $bandwidth h40_db_0]]
}

# The model's bandwidth against the core's, in percent of the core's.
proc temra::model_params::error_pct {model core} {
    foreach value [list $model $core] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            fail "a bandwidth of '$value' is not a positive number"
        }
    }
    return [expr {100.0 * ($model - $core) / $core}]
}

# Fixed capacitance

# A SPICE value with its scale letter, in base units.
proc temra::model_params::spice_value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        fail "$where: '$text' is not a SPICE value"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $factor}]
}

# The value of a two-terminal card in a SPICE file. Each of the four baseband nodes must carry
# the card, with one value.
proc temra::model_params::node_cards {file prefix} {
    if {[catch {open $file r} channel]} {
        fail "cannot read $file: $channel"
    }
    set text [read $channel]
    close $channel
    set values {}
    foreach node {ip qp in qn} {
        set pattern "^\\s*${prefix}_$node\\s+\\S+\\s+\\S+\\s+(\\S+)\\s*$"
        set found [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $found] != 2} {
            fail "$file: expected one card ${prefix}_$node, found [expr {[llength $found] / 2}]"
        }
        lappend values [spice_value [lindex $found 1] "$file, ${prefix}_$node"]
    }
    if {[llength [lsort -unique -real $values]] != 1} {
        fail "$file: ${prefix}_ip, _qp, _in and _qn differ ([join $values {, }] F)"
    }
    return [lindex $values 0]
}

# The core's baseband wire estimate and the benches' next stage.
proc temra::model_params::fixed_capacitance {core element} {
    return [expr {[node_cards $core cw_bb] + [node_cards $element cload]}]
}

# Parameters

# The parameter dict from the three readings. Y_A is Y_s + Y_c |z|^2/256, and |z|^2/256 is 1
# at code 0 and 1/2 at code 2.
proc temra::model_params::parameters {held load c_x v_inc f_lo} {
    variable probe
    lassign [dict get $held iy] iy_re iy_im
    set ya0 [dict get $held ya0]
    set ya2 [dict get $held ya2]
    lassign [scale [add $ya0 [scale $ya2 -1.0]] 2.0] yc_re yc_im
    lassign [add [scale $ya2 2.0] [scale $ya0 -1.0]] ys_re ys_im
    return [dict create v_inc $v_inc iy_re $iy_re iy_im $iy_im ys_re $ys_re ys_im $ys_im \
        yc_re $yc_re yc_im $yc_im f_probe $probe r_bb [dict get $load r_bb] \
        c_0 [dict get $load c_0] c_u [dict get $load c_u] c_x $c_x f_lo $f_lo]
}

proc temra::model_params::write {path parameters header} {
    variable names
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    foreach name $names {
        puts $channel [format "%-8s %.10g" $name [dict get $parameters $name]]
    }
    close $channel
}

# The model's equations at code 0, for checking a parameter set by hand and in the tests.
# Returns the gain in dB against v_inc and the -3 dB frequency in Hz at a trim word.
proc temra::model_params::response {parameters word frequency} {
    variable pi
    dict with parameters {}
    set ya_re [expr {$ys_re + $yc_re}]
    set ya_im [expr {($ys_im + $yc_im) * $frequency / $f_probe}]
    set capacitance [expr {$c_0 + $word * $c_u + $c_x}]
    set total [list [expr {$ya_re + 1.0 / $r_bb}] [expr {$ya_im + 2 * $pi * $frequency * $capacitance}]]
    set y [divide [list $iy_re $iy_im] $total]
    set gain [expr {20 * log10([magnitude $y] / $v_inc)}]
    set pole [expr {[lindex $total 0] / (2 * $pi * ($capacitance + ($ys_im + $yc_im) / (2 * $pi * $f_probe)))}]
    return [dict create gain_db $gain bw_hz $pole]
}

# Figures as the bench prints them
proc temra::model_params::figures {parameters held load} {
    variable probe
    variable second_probe
    variable pi
    dict with parameters {}
    set figures [dict create]
    dict set figures iy_db [expr {20 * log10(hypot($iy_re, $iy_im) / $v_inc / 1e-3)}]
    dict set figures iy_deg [expr {atan2($iy_im, $iy_re) * 180 / $pi}]
    foreach code {0 2} {
        foreach frequency [list $probe $second_probe] {
            set megahertz [format %g [expr {$frequency / 1e6}]]
            lassign [dict get $held ya${code}_at_$megahertz] re im
            dict set figures ya${code}_${megahertz}mhz_ms_re [expr {$re * 1e3}]
            dict set figures ya${code}_${megahertz}mhz_ms_im [expr {$im * 1e3}]
        }
        lassign [dict get $held ya$code] re im
        dict set figures ya${code}_ms_re [expr {$re * 1e3}]
        dict set figures ya${code}_pf [expr {$im / (2 * $pi * $probe) * 1e12}]
    }
    dict set figures ys_ms_re [expr {$ys_re * 1e3}]
    dict set figures ys_ms_im [expr {$ys_im * 1e3}]
    dict set figures yc_ms_re [expr {$yc_re * 1e3}]
    dict set figures yc_ms_im [expr {$yc_im * 1e3}]
    dict set figures r_bb $r_bb
    dict set figures r_bb_spread [dict get $load r_spread]
    dict set figures c_0_pf [expr {$c_0 * 1e12}]
    dict set figures c_u_pf [expr {$c_u * 1e12}]
    dict set figures c_fit_residual_pf [expr {[dict get $load residual] * 1e12}]
    dict set figures c_x_pf [expr {$c_x * 1e12}]
    return $figures
}

# Command line

proc temra::model_params::main {arguments} {
    set usage "usage: temra_model_params.tcl HELD.txt LOAD.txt --core CORE.sp --element ELEMENT.inc\
        --v_inc V --f_lo HZ --out PARAMS ?--vdd V?"
    set arguments [lassign $arguments held_file load_file]
    if {$load_file eq ""} {
        fail $usage
    }
    set option [temra::measure::options $arguments \
        [dict create core {} element {} v_inc {} f_lo {} out {} vdd {}] {v_inc f_lo vdd} \
        {core element v_inc f_lo out}]
    set held [held $held_file [dict get $option f_lo] [dict get $option vdd]]
    set load [load $load_file]
    set c_x [fixed_capacitance [dict get $option core] [dict get $option element]]
    set parameters [parameters $held $load $c_x [dict get $option v_inc] [dict get $option f_lo]]
    write [dict get $option out] $parameters [list "Temra model parameters, written by\
        tcl/temra_model_params.tcl from $held_file and $load_file"]
    dict for {name value} [figures $parameters $held $load] {
        puts "$name = [format %.4f $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {temra::model_params::main $::argv} message]} {
        puts "Error: $message"
        exit 1
    }
    exit 0
}
