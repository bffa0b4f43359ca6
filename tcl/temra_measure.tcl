#!/usr/bin/env tclsh
# Temra figures from ngspice waveform files

package require Tcl 8.6

namespace eval temra::measure {
    variable v_inc 0.01
    variable tone 10e6
    variable second_tone 40e6
    variable reference_ohm 50.0

    # tone figures, after a code step
    variable settling 25e-9
    variable window 50e-9

    # The bandwidth bench reads word 15 at fast_hot, a 28 MHz pole, which needs 5 ns more.
    variable bandwidth_settling 30e-9

    # S11, tone 25 MHz below the LO
    variable s11_settling 15e-9
    variable s11_window 20e-9
    variable s11_offset 25e6

    # Fourier windows of whole periods, for iip3 and the agreement check
    variable fourier_window 100e-9
    variable s11_fourier_window 40e-9

    # A code run shorter than this is a bridge edge, not a setting, and its samples count as
    # settling time of the code that follows.
    variable glitch 1e-9

    # noise figure at the standard source temperature
    variable boltzmann 1.380649e-23
    variable noise_kelvin 290.0
    variable reference_tolerance 0.005

    # LO lines between the driver and the array, and the switches' threshold
    variable lo_columns {v(xcore.lod_0) v(xcore.lod_1) v(xcore.lod_2) v(xcore.lod_3)}
    variable lo_threshold 0.45

    variable steps {{16 0} {11 5} {8 8} {5 11}}
    variable bb_columns {v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)}
    variable code_columns {v(code_0) v(code_1) v(code_2) v(code_3)}
    variable pi [expr {acos(-1.0)}]
}

proc temra::measure::fail {message} {
    return -code error -errorcode {TEMRA MEASURE} $message
}

# Waveform and sweep files

# Reads a wrdata file written with wr_singlescale and wr_vecnames: a header of column names,
# the first being the scale (time for a transient, frequency for ac and noise), then one row a
# point. Columns named with a leading "?" are optional. Returns a dict with file, scale (its
# values) and columns (name to list of values).
proc temra::measure::read_table {file scale names} {
    if {![file isfile $file]} {
        fail "cannot read $file: no such file"
    }
    if {[catch {open $file r} channel]} {
        fail "cannot read $file: $channel"
    }
    try {
        if {[gets $channel header] < 0 || [string trim $header] eq ""} {
            fail "$file line 1: no header line (write with wr_vecnames and wr_singlescale)"
        }
        set header [string tolower [regexp -all -inline {\S+} $header]]
        if {[lindex $header 0] ne $scale} {
            fail "$file line 1: the header must start with '$scale', found '[lindex $header 0]'"
        }
        set width [llength $header]

        # wanted columns
        set wanted {}
        foreach name $names {
            set optional [string match {\?*} $name]
            set name [string tolower [string trimleft $name ?]]
            set index [lsearch -exact $header $name]
            if {$index < 0} {
                if {$optional} continue
                fail "$file: missing column $name"
            }
            dict set wanted $name $index
            set values($name) {}
        }

        # rows
        set points {}
        set line_number 1
        while {[gets $channel line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} count] || $count != $width} {
                fail "$file line $line_number: expected $width fields as in the header"
            }
            lappend points [number [lindex $line 0] "$file line $line_number" $scale]
            dict for {name index} $wanted {
                lappend values($name) [number [lindex $line $index] "$file line $line_number" $name]
            }
        }
    } finally {
        close $channel
    }
    if {[llength $points] == 0} {
        fail "$file: no rows after the header"
    }

    set columns {}
    foreach name [dict keys $wanted] {
        dict set columns $name $values($name)
    }
    return [dict create file $file scale $points columns $columns]
}

# A transient table on a uniform step (linearize before wrdata). Returns a dict with file,
# start, step, count and columns.
proc temra::measure::read_wave {file names} {
    set table [read_table $file time $names]
    set times [dict get $table scale]

    # uniform step
    set count [llength $times]
    if {$count < 2} {
        fail "$file: fewer than two time points"
    }
    set start [lindex $times 0]
    set step [expr {double([lindex $times end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        fail "$file: time does not increase"
    }
    set index 0
    foreach time $times {
        set expected [expr {$start + $index * $step}]
        if {abs($time - $expected) > 1e-3 * $step + 1e-8 * abs($time)} {
            fail "$file line [expr {$index + 2}]: time $time is off the uniform step of\
                [format %.6g $step] s (run linearize before wrdata)"
        }
        incr index
    }
    return [dict create file $file start $start step $step count $count \
        columns [dict get $table columns]]
}

# A finite number as a double. Tcl takes nan and inf for numbers, and ngspice can write them
# after a failed step, so both are refused here.
proc temra::measure::number {text where name} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || abs($value) > 1e300} {
        fail "$where: garbled number '$text' in column $name"
    }
    return $value
}

proc temra::measure::column {wave name} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} {
        fail "[dict get $wave file]: missing column $name"
    }
    return [dict get $columns $name]
}

proc temra::measure::has_column {wave name} {
    return [dict exists [dict get $wave columns] $name]
}

proc temra::measure::ns {wave index} {
    return [format %.3f [expr {([dict get $wave start] + $index * [dict get $wave step]) * 1e9}]]
}

# Tone terms

# (1/N) times the sum of (re + j im) exp(-j 2 pi f t) over N samples from sample first, with t
# counted from the start of the run. Returns {real imaginary}.
proc temra::measure::fourier {wave frequency first re {im {}}} {
    variable pi
    set step [dict get $wave step]
    set count [llength $re]
    set cycles [expr {$frequency * $count * $step}]
    if {$count == 0 || abs($cycles - round($cycles)) > 1e-6 * max(1.0, abs($cycles))} {
        fail "[dict get $wave file]: a window of $count samples holds [format %.6g $cycles]\
            periods of [format %.6g $frequency] Hz, not a whole number"
    }
    if {[llength $im] == 0} {
        set im [lrepeat $count 0.0]
    }
    set omega [expr {2 * $pi * $frequency}]
    set time [expr {[dict get $wave start] + $first * $step}]
    set sum_re 0.0
    set sum_im 0.0
    set n 0
    foreach a $re b $im {
        set angle [expr {$omega * ($time + $n * $step)}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set sum_re [expr {$sum_re + $a * $c + $b * $s}]
        set sum_im [expr {$sum_im + $b * $c - $a * $s}]
        incr n
    }
    return [list [expr {$sum_re / $count}] [expr {$sum_im / $count}]]
}

# Least-squares fit of (re + j im) over N samples from sample first to the sum of
# c_k exp(j 2 pi f_k t), t counted from the start of the run. Returns the c_k as {real
# imaginary} in the order of frequencies. For one term alone this is the Fourier term above.
#
# The window need not hold whole periods, but it must be at least half a period of the
# difference of every two terms, because closer terms cannot be told apart in it.
proc temra::measure::least_squares {wave frequencies first re {im {}}} {
    variable pi
    set file [dict get $wave file]
    set step [dict get $wave step]
    set count [llength $re]
    set size [llength $frequencies]
    set length [expr {$count * $step}]
    if {$size == 0 || $count < 4 * $size} {
        fail "$file: a window of $count samples is too short for $size terms"
    }
    set sorted [lsort -real $frequencies]
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        if {($high - $low) * $length < 0.5 - 1e-9} {
            fail "$file: a window of [format %.3f [expr {$length * 1e9}]] ns cannot tell terms at\
                [format %.6g $low] and [format %.6g $high] Hz apart (it needs\
                [format %.3f [expr {0.5e9 / max($high - $low, 1e-300)}]] ns)"
        }
    }
    if {[llength $im] == 0} {
        set im [lrepeat $count 0.0]
    }

    # normal equations, G c = r with G Hermitian
    set omegas [lmap f $frequencies {expr {2 * $pi * $f}}]
    for {set k 0} {$k < $size} {incr k} {
        set r_re($k) 0.0
        set r_im($k) 0.0
        for {set l $k} {$l < $size} {incr l} {
            set g_re($k,$l) 0.0
            set g_im($k,$l) 0.0
        }
    }
    set start [expr {[dict get $wave start] + $first * $step}]
    set n 0
    foreach a $re b $im {
        set time [expr {$start + $n * $step}]
        set k 0
        foreach omega $omegas {
            set c($k) [expr {cos($omega * $time)}]
            set s($k) [expr {sin($omega * $time)}]
            incr k
        }
        for {set k 0} {$k < $size} {incr k} {
            set ck $c($k)
            set sk $s($k)
            set r_re($k) [expr {$r_re($k) + $ck * $a + $sk * $b}]
            set r_im($k) [expr {$r_im($k) + $ck * $b - $sk * $a}]
            for {set l $k} {$l < $size} {incr l} {
                set g_re($k,$l) [expr {$g_re($k,$l) + $ck * $c($l) + $sk * $s($l)}]
                set g_im($k,$l) [expr {$g_im($k,$l) + $ck * $s($l) - $sk * $c($l)}]
            }
        }
        incr n
    }
    for {set k 0} {$k < $size} {incr k} {
        for {set l 0} {$l < $k} {incr l} {
            set g_re($k,$l) $g_re($l,$k)
            set g_im($k,$l) [expr {-$g_im($l,$k)}]
        }
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {hypot($g_re($i,$k), $g_im($i,$k)) > hypot($g_re($pivot,$k), $g_im($pivot,$k))} {
                set pivot $i
            }
        }
        if {hypot($g_re($pivot,$k), $g_im($pivot,$k)) < 1e-9 * $count} {
            fail "$file: the terms at [join $frequencies {, }] Hz cannot be told apart in this window"
        }
        if {$pivot != $k} {
            for {set l 0} {$l < $size} {incr l} {
                lassign [list $g_re($k,$l) $g_im($k,$l)] swap_re swap_im
                set g_re($k,$l) $g_re($pivot,$l)
                set g_im($k,$l) $g_im($pivot,$l)
                set g_re($pivot,$l) $swap_re
                set g_im($pivot,$l) $swap_im
            }
            lassign [list $r_re($k) $r_im($k)] swap_re swap_im
            set r_re($k) $r_re($pivot)
            set r_im($k) $r_im($pivot)
            set r_re($pivot) $swap_re
            set r_im($pivot) $swap_im
        }
        set size_kk [expr {$g_re($k,$k) ** 2 + $g_im($k,$k) ** 2}]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            # factor = G(i,k) / G(k,k)
            set f_re [expr {($g_re($i,$k) * $g_re($k,$k) + $g_im($i,$k) * $g_im($k,$k)) / $size_kk}]
            set f_im [expr {($g_im($i,$k) * $g_re($k,$k) - $g_re($i,$k) * $g_im($k,$k)) / $size_kk}]
            for {set l $k} {$l < $size} {incr l} {
                set g_re($i,$l) [expr {$g_re($i,$l) - $f_re * $g_re($k,$l) + $f_im * $g_im($k,$l)}]
                set g_im($i,$l) [expr {$g_im($i,$l) - $f_re * $g_im($k,$l) - $f_im * $g_re($k,$l)}]
            }
            set r_re($i) [expr {$r_re($i) - $f_re * $r_re($k) + $f_im * $r_im($k)}]
            set r_im($i) [expr {$r_im($i) - $f_re * $r_im($k) - $f_im * $r_re($k)}]
        }
    }

    # back substitution
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum_re $r_re($k)
        set sum_im $r_im($k)
        for {set l [expr {$k + 1}]} {$l < $size} {incr l} {
            set sum_re [expr {$sum_re - $g_re($k,$l) * $x_re($l) + $g_im($k,$l) * $x_im($l)}]
            set sum_im [expr {$sum_im - $g_re($k,$l) * $x_im($l) - $g_im($k,$l) * $x_re($l)}]
        }
        set size_kk [expr {$g_re($k,$k) ** 2 + $g_im($k,$k) ** 2}]
        set x_re($k) [expr {($sum_re * $g_re($k,$k) + $sum_im * $g_im($k,$k)) / $size_kk}]
        set x_im($k) [expr {($sum_im * $g_re($k,$k) - $sum_re * $g_im($k,$k)) / $size_kk}]
    }
    set terms {}
    for {set k 0} {$k < $size} {incr k} {
        lappend terms [list $x_re($k) $x_im($k)]
    }
    return $terms
}

# Term at frequency from a least-squares fit over the given frequencies, which must hold it.
proc temra::measure::term {terms frequencies frequency} {
    set index [lsearch -real -exact $frequencies $frequency]
    if {$index < 0} {
        fail "no term at [format %.6g $frequency] Hz in the fit"
    }
    return [lindex $terms $index]
}

proc temra::measure::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc temra::measure::angle_deg {z} {
    variable pi
    lassign $z re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc temra::measure::wrap_deg {angle} {
    set angle [expr {fmod($angle + 180.0, 360.0)}]
    if {$angle < 0} {
        set angle [expr {$angle + 360.0}]
    }
    return [expr {$angle - 180.0}]
}

proc temra::measure::db {ratio what} {
    if {$ratio <= 0} {
        fail "$what is zero, so it has no level in dB"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Segments

# Splits the run where the phase code changes. A bit counts as 0 below 10% and as 1 above 90%
# of the supply, taken from v(vdd) where the file has it and otherwise from the vdd option.
# Returns a list of dicts with code, first and end (one past the last sample).
proc temra::measure::segments {wave vdd} {
    variable code_columns
    variable glitch
    set file [dict get $wave file]
    set bits {}
    foreach name $code_columns {
        lappend bits [column $wave $name]
    }
    if {[has_column $wave v(vdd)]} {
        set supply [column $wave v(vdd)]
    } elseif {$vdd ne ""} {
        set supply [lrepeat [dict get $wave count] $vdd]
    } else {
        fail "$file: missing column v(vdd), needed to read the code bits (or give --vdd)"
    }

    # code runs, -1 while a bit is between the rails
    set runs {}
    set previous ""
    set index 0
    foreach b0 [lindex $bits 0] b1 [lindex $bits 1] b2 [lindex $bits 2] b3 [lindex $bits 3] \
            level $supply {
        set low [expr {0.1 * $level}]
        set high [expr {0.9 * $level}]
        if {($b0 > $low && $b0 < $high) || ($b1 > $low && $b1 < $high)
                || ($b2 > $low && $b2 < $high) || ($b3 > $low && $b3 < $high)} {
            set code -1
        } else {
            set code [expr {($b0 > $high) + 2 * ($b1 > $high) + 4 * ($b2 > $high) + 8 * ($b3 > $high)}]
        }
        if {$code ne $previous} {
            lappend runs [list $code $index]
            set previous $code
        }
        incr index
    }

    # bit edges and passing codes settle into the next setting
    set step [dict get $wave step]
    set count [dict get $wave count]
    set segments {}
    set carry ""
    foreach run $runs next [lrange $runs 1 end] {
        lassign $run code first
        set end [expr {[llength $next] ? [lindex $next 1] : $count}]
        if {[llength $next] && ($end - $first) * $step < $glitch} {
            if {$carry eq ""} {
                set carry $first
            }
            continue
        }
        if {$code < 0} {
            foreach name $code_columns values $bits {
                set value [lindex $values $first]
                set level [lindex $supply $first]
                if {$value > 0.1 * $level && $value < 0.9 * $level} break
            }
            fail "$file: $name sits between the rails from [ns $wave $first] to [ns $wave $end] ns\
                ([format %.4g $value] V at the start)"
        }
        if {$carry ne ""} {
            set first $carry
            set carry ""
        }
        lappend segments [dict create code $code first $first end $end]
    }

    # one segment a code
    set seen {}
    foreach segment $segments {
        set code [dict get $segment code]
        if {[dict exists $seen $code]} {
            fail "$file: code $code is applied twice, at [ns $wave [dict get $seen $code]] ns\
                and at [ns $wave [dict get $segment first]] ns"
        }
        dict set seen $code [dict get $segment first]
    }
    return $segments
}

# Returns {first count} of the last seconds of a segment, after checking that the segment
# also holds the settling time ahead of them.
proc temra::measure::window {wave segment seconds settling} {
    set file [dict get $wave file]
    set step [dict get $wave step]
    set samples [samples $wave $seconds]
    dict with segment {}
    set length [expr {($end - $first) * $step}]
    if {$length < $seconds + $settling - 1e-3 * $step} {
        fail "$file: the segment of code $code from [ns $wave $first] to [ns $wave $end] ns lasts\
            [format %.3f [expr {$length * 1e9}]] ns, less than the\
            [format %.0f [expr {($seconds + $settling) * 1e9}]] ns of window and settling"
    }
    return [list [expr {$end - $samples}] $samples]
}

# Returns {first count} of the window that starts settling after the start of a segment.
# Only the agreement check uses it, to place a short window on a long run as a short run
# would have it.
proc temra::measure::window_after {wave segment settling seconds} {
    set step [dict get $wave step]
    set samples [samples $wave $seconds]
    set lead [samples $wave $settling]
    dict with segment {}
    if {$first + $lead + $samples > $end} {
        fail "[dict get $wave file]: the segment of code $code from [ns $wave $first] to\
            [ns $wave $end] ns is too short for [format %.0f [expr {$settling * 1e9}]] ns of\
            settling and a [format %.0f [expr {$seconds * 1e9}]] ns window"
    }
    return [list [expr {$first + $lead}] $samples]
}

proc temra::measure::samples {wave seconds} {
    set step [dict get $wave step]
    set samples [expr {$seconds / $step}]
    if {abs($samples - round($samples)) > 1e-6 * $samples} {
        fail "[dict get $wave file]: a window of [format %.6g $seconds] s is not a whole number of\
            samples of [format %.6g $step] s"
    }
    return [expr {int(round($samples))}]
}

# The whole run as one segment, for a deck that holds its code with static lines.
proc temra::measure::whole_run {wave} {
    return [dict create code held first 0 end [dict get $wave count]]
}

proc temra::measure::by_code {segments} {
    return [lsort -command {apply {{a b} {expr {[dict get $a code] - [dict get $b code]}}}} $segments]
}

proc temra::measure::find_code {wave segments code} {
    foreach segment $segments {
        if {[dict get $segment code] == $code} {
            return $segment
        }
    }
    fail "[dict get $wave file]: no segment at code $code"
}

# The complex baseband signal y = (ip - in) + j (qp - qn) over a window, as {re im}.
proc temra::measure::baseband_signal {wave first count} {
    variable bb_columns
    set last [expr {$first + $count - 1}]
    foreach name $bb_columns {
        lappend slices [lrange [column $wave $name] $first $last]
    }
    lassign $slices ip in qp qn
    set re [lmap a $ip b $in {expr {$a - $b}}]
    set im [lmap a $qp b $qn {expr {$a - $b}}]
    return [list $re $im]
}

# Fourier term of y at frequency over a window of whole periods.
proc temra::measure::baseband {wave frequency first count} {
    lassign [baseband_signal $wave $first $count] re im
    return [fourier $wave $frequency $first $re $im]
}

# Least-squares terms of y at the given frequencies.
proc temra::measure::baseband_terms {wave frequencies first count} {
    lassign [baseband_signal $wave $first $count] re im
    return [least_squares $wave $frequencies $first $re $im]
}

# The +10 MHz term of y from a fit with DC and the image, which would otherwise leak into a
# window of half a tone period. The outputs carry a DC offset of their own.
proc temra::measure::tone_term {wave first count} {
    return [lindex [tone_terms $wave $first $count] 0]
}

# The +10 MHz term and its image at -10 MHz from the same fit, as {{re im} {re im}}.
proc temra::measure::tone_terms {wave first count} {
    variable tone
    set frequencies [list 0.0 $tone -$tone]
    set terms [baseband_terms $wave $frequencies $first $count]
    return [list [term $terms $frequencies $tone] [term $terms $frequencies -$tone]]
}

# The wanted term over its image in dB, negative when the image is larger. The image is floored
# at 240 dB under the wanted term so that an image of exactly zero still prints a number.
proc temra::measure::image_rejection_db {wanted image what} {
    set signal [magnitude $wanted]
    if {!($signal > 0)} {
        fail "$what is zero, so it has no image rejection"
    }
    return [expr {20.0 * log10($signal / max([magnitude $image], 1e-12 * $signal))}]
}

# Options

# Parses --name value pairs against a dict of defaults. An empty default leaves the option
# unset unless it is listed as required.
proc temra::measure::options {arguments defaults numbers {required {}}} {
    set result $defaults
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            set known [lmap key [dict keys $defaults] {string cat -- $key}]
            fail "unknown option $name (known: [join $known {, }])"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq ""} {
            if {$key in $required} {
                fail "option --$key is required"
            }
        } elseif {$key in $numbers && (![string is double -strict $value] || !($value > 0) || $value > 1e30)} {
            fail "option --$key must be a positive number, not '$value'"
        }
    }
    return $result
}

proc temra::measure::bb_names {} {
    variable bb_columns
    variable code_columns
    return [concat $bb_columns $code_columns ?v(vdd)]
}

# Figures

proc temra::measure::conv {file args} {
    variable v_inc
    variable window
    variable settling
    set option [options $args [dict create v_inc $v_inc vdd {} lo {}] {v_inc vdd}]
    set wave [read_wave $file [concat [bb_names] v(vdd) i(vvdd)]]
    set segments [segments $wave [dict get $option vdd]]
    lassign [window $wave [find_code $wave $segments 0] $window $settling] first count
    set y [tone_term $wave $first $count]
    set gain [db [expr {[magnitude $y] / [dict get $option v_inc]}] "the +10 MHz term at code 0"]
    set step [dict get $wave step]
    set start [expr {[dict get $wave start] + $first * $step}]
    set end [expr {$start + ($count - 1) * $step}]

    lassign [window $wave [lindex $segments 0] $window $settling] first count
    set power [mean_power $wave $first $count]
    set result [dict create gain_db $gain power_mw [expr {$power * 1e3}]]

    # LO gap over the gain's window
    if {[dict get $option lo] ne ""} {
        set result [dict merge $result [lo_gap [dict get $option lo] $start $end]]
    }
    return $result
}

# Shortest time from one LO line falling through the switches' threshold to the next phase
# rising through it, over the window from start to end (s). The table holds the simulator's own
# time points, because the LO edges last tens of ps, and crossings are interpolated between
# them. Each fall is paired with the nearest rise of the next line, which reads any gap or
# overlap of up to half a period. A fall without a rise of the next line on both sides in the
# table is left out, because its partner may lie past the end of the run. Returns lo_gap_ps
# and the gap of each pair, negative for an overlap.
proc temra::measure::lo_gap {file start end} {
    variable lo_columns
    variable lo_threshold
    set table [read_table $file time $lo_columns]
    set times [dict get $table scale]
    set previous ""
    set line_number 1
    foreach time $times {
        incr line_number
        if {$previous ne "" && $time < $previous} {
            fail "$file line $line_number: time $time runs backwards"
        }
        set previous $time
    }
    set span "from [format %.3f [expr {$start * 1e9}]] to [format %.3f [expr {$end * 1e9}]] ns"

    # crossings of each line
    set lines [llength $lo_columns]
    for {set k 0} {$k < $lines} {incr k} {
        set name [lindex $lo_columns $k]
        set values [dict get $table columns [string tolower $name]]
        set rises($k) [crossings $times $values $lo_threshold rise]
        set falls($k) [crossings $times $values $lo_threshold fall]
        set inside [lmap time [concat $rises($k) $falls($k)] {
            expr {$time >= $start && $time <= $end ? $time : [continue]}
        }]
        if {[llength $inside] == 0} {
            fail "$file: $name never crosses $lo_threshold V $span"
        }
    }

    # each fall against the next phase's nearest rise
    set result [dict create lo_gap_ps {}]
    set worst ""
    for {set k 0} {$k < $lines} {incr k} {
        set next [expr {($k + 1) % $lines}]
        set gaps {}
        foreach fall $falls($k) {
            if {$fall < $start || $fall > $end} continue
            set before ""
            set after ""
            foreach rise $rises($next) {
                if {$rise <= $fall} {
                    set before $rise
                } else {
                    set after $rise
                    break
                }
            }
            if {$before eq "" || $after eq ""} continue
            if {$after - $fall <= $fall - $before} {
                lappend gaps [expr {$after - $fall}]
            } else {
                lappend gaps [expr {$before - $fall}]
            }
        }
        if {[llength $gaps] == 0} {
            fail "$file: no fall of [lindex $lo_columns $k] $span has a rise of\
                [lindex $lo_columns $next] on both sides"
        }
        set gap [expr {[worst_of $gaps min] * 1e12}]
        dict set result lo_gap_${k}${next}_ps $gap
        if {$worst eq "" || $gap < $worst} {
            set worst $gap
        }
    }
    dict set result lo_gap_ps $worst
    return $result
}

# Times at which a piecewise-linear line crosses level, rising or falling.
proc temra::measure::crossings {times values level direction} {
    set result {}
    set t0 ""
    foreach t $times v $values {
        if {$t0 ne ""} {
            if {$direction eq "rise"} {
                set crossed [expr {$v0 < $level && $v >= $level}]
            } else {
                set crossed [expr {$v0 > $level && $v <= $level}]
            }
            if {$crossed} {
                lappend result [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
            }
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

proc temra::measure::mean_power {wave first count} {
    set last [expr {$first + $count - 1}]
    set sum 0.0
    foreach v [lrange [column $wave v(vdd)] $first $last] i [lrange [column $wave i(vvdd)] $first $last] {
        set sum [expr {$sum - $v * $i}]
    }
    set power [expr {$sum / $count}]
    if {$power <= 0} {
        fail "[dict get $wave file]: the supply absorbs [format %.4g [expr {-$power * 1e3}]] mW\
            on average, so i(vvdd) has the wrong sign or vvdd is not the supply"
    }
    return $power
}

proc temra::measure::ideal_law_db {code} {
    variable steps
    lassign [lindex $steps [expr {$code % 4}]] a b
    return [expr {20.0 * log10(hypot($a, $b) / 16.0)}]
}

proc temra::measure::law {file args} {
    variable v_inc
    variable window
    variable settling
    set option [options $args [dict create v_inc $v_inc vdd {}] {v_inc vdd}]
    set wave [read_wave $file [bb_names]]
    set segments [segments $wave [dict get $option vdd]]
    find_code $wave $segments 0
    set terms {}
    set rejections {}
    foreach segment [by_code $segments] {
        set code [dict get $segment code]
        lassign [window $wave $segment $window $settling] first count
        lassign [tone_terms $wave $first $count] wanted image
        dict set terms $code $wanted
        dict set rejections image_rejection_db_$code \
            [image_rejection_db $wanted $image "the +10 MHz term at code $code"]
    }
    set figures [law_figures $terms [dict get $option v_inc]]

    # image rejection after the law's own figures, the worst code first
    set result [dict filter $figures key law_pp_db phase_rms_deg codes_in_step]
    dict set result image_rejection_db [worst_of [dict values $rejections] min]
    return [dict merge $result $figures $rejections]
}

# Law deviation and phase error from the +10 MHz term of each code, a dict of code to {re im}.
proc temra::measure::law_figures {terms v_inc} {
    if {![dict exists $terms 0]} {
        fail "no term at code 0"
    }
    set codes [lsort -integer [dict keys $terms]]
    foreach code $codes {
        set y [dict get $terms $code]
        set gain($code) [db [expr {[magnitude $y] / $v_inc}] "the +10 MHz term at code $code"]
        set phase($code) [angle_deg $y]
    }

    set deviations {}
    set sum 0.0
    foreach code $codes {
        set deviation($code) [expr {$gain($code) - [ideal_law_db $code]}]
        lappend deviations $deviation($code)
        set error($code) [wrap_deg [expr {$phase($code) - $phase(0) - 22.5 * $code}]]
        set sum [expr {$sum + $error($code)}]
    }
    set mean [expr {$sum / [llength $codes]}]
    set squares 0.0
    set in_step 0
    foreach code $codes {
        set error($code) [expr {$error($code) - $mean}]
        set squares [expr {$squares + $error($code) ** 2}]
        if {abs($error($code)) <= 11.25} {
            incr in_step
        }
    }
    set result [dict create \
        law_pp_db [expr {[tcl::mathfunc::max {*}$deviations] - [tcl::mathfunc::min {*}$deviations]}] \
        phase_rms_deg [expr {sqrt($squares / [llength $codes])}] \
        codes_in_step $in_step]
    foreach code $codes {
        dict set result gain_db_$code $gain($code)
        dict set result law_db_$code $deviation($code)
        dict set result phase_err_deg_$code $error($code)
    }
    return $result
}

# S11 terms: DC, the tone, the LO, and the mixer's three strongest products at the port. These
# are the signal on the LO's third and fifth harmonics (3 f_lo + f_off, 5 f_lo - f_off) and the
# kick of the switching at 4 f_lo, at 1.5 GHz and slow_cold 6%, 5% and 16% of the tone's
# voltage. The four phases cancel the LO's second and third harmonics to under 1e-6 of it.
proc temra::measure::s11_frequencies {f_rf f_lo} {
    set offset [expr {$f_lo - $f_rf}]
    set frequencies [list 0.0]
    foreach frequency [list $f_rf $f_lo [expr {3 * $f_lo + $offset}] [expr {4 * $f_lo}] \
            [expr {5 * $f_lo - $offset}]] {
        lappend frequencies $frequency [expr {-$frequency}]
    }
    return $frequencies
}

# Voltage and current into the port at the RF tone over a window, as {{re im} {re im}}.
proc temra::measure::port_terms {wave first count frequencies f_rf} {
    set last [expr {$first + $count - 1}]
    set voltage [lrange [column $wave v(rf_in)] $first $last]
    set current [lmap i [lrange [column $wave i(vrf)] $first $last] {expr {-$i}}]
    if {[llength $frequencies] == 1} {
        return [list [fourier $wave $f_rf $first $voltage] [fourier $wave $f_rf $first $current]]
    }
    set v [term [least_squares $wave $frequencies $first $voltage] $frequencies $f_rf]
    set i [term [least_squares $wave $frequencies $first $current] $frequencies $f_rf]
    return [list $v $i]
}

proc temra::measure::s11 {file args} {
    variable s11_window
    variable s11_settling
    variable s11_offset
    variable reference_ohm
    variable code_columns
    set option [options $args [dict create f_rf {} f_off $s11_offset vdd {}] {f_rf f_off vdd} {f_rf}]
    set f_rf [dict get $option f_rf]
    set frequencies [s11_frequencies $f_rf [expr {$f_rf + [dict get $option f_off]}]]
    set wave [read_wave $file [concat v(rf_in) i(vrf) $code_columns ?v(vdd)]]
    set segments [segments $wave [dict get $option vdd]]

    set values {}
    foreach segment [by_code $segments] {
        set code [dict get $segment code]
        lassign [window $wave $segment $s11_window $s11_settling] first count
        lassign [port_terms $wave $first $count $frequencies $f_rf] voltage current
        dict set values $code [reflection_db $voltage $current $reference_ohm "code $code in $file"]
    }
    set result [dict create s11_db [worst_of [dict values $values] max]]
    dict for {code value} $values {
        dict set result s11_db_$code $value
    }
    return $result
}

# The largest (max) or smallest (min) of a list of numbers.
proc temra::measure::worst_of {values sense} {
    if {[llength $values] == 0} {
        fail "nothing to take the worst of"
    }
    return [tcl::mathfunc::$sense {*}$values]
}

# 20 log10 abs((Z - R) / (Z + R)) for Z = V / I, with V and I as {re im}.
proc temra::measure::reflection_db {voltage current reference where} {
    lassign $voltage vr vi
    lassign $current ir ii
    set denominator [expr {$ir * $ir + $ii * $ii}]
    if {$denominator == 0} {
        fail "no current into the port at the RF tone ($where)"
    }
    set zr [expr {($vr * $ir + $vi * $ii) / $denominator}]
    set zi [expr {($vi * $ir - $vr * $ii) / $denominator}]
    set gamma [expr {hypot($zr - $reference, $zi) / hypot($zr + $reference, $zi)}]

    # floor at -240 dB so that an exact match still prints a number
    return [expr {20.0 * log10(max($gamma, 1e-12))}]
}

# One pole from the response at 10 and 40 MHz, in MHz.
proc temra::measure::pole_mhz {h10 h40} {
    foreach value [list $h10 $h40] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            fail "a response of '$value' is not a positive number"
        }
    }
    set r [expr {($h10 / $h40) ** 2}]
    if {$r <= 1} {
        fail "the response does not fall from 10 to 40 MHz (H10/H40 = [format %.6g [expr {sqrt($r)}]])"
    }
    if {$r >= 16} {
        fail "the response falls faster than one pole from 10 to 40 MHz\
            (H10/H40 = [format %.6g [expr {sqrt($r)}]])"
    }
    return [expr {sqrt((1600.0 - 100.0 * $r) / ($r - 1.0))}]
}

# The value farthest from target, the first of equals.
proc temra::measure::farthest_from {values target} {
    if {[llength $values] == 0} {
        fail "no values to compare with [format %.6g $target]"
    }
    set farthest [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value - $target) > abs($farthest - $target)} {
            set farthest $value
        }
    }
    return $farthest
}

# Bandwidth of each code in the run, from the +10 and +40 MHz terms of y. The run must apply
# exactly the listed codes. bw_mhz is the one farthest from 40 MHz.
proc temra::measure::bandwidth {file args} {
    variable v_inc
    variable tone
    variable second_tone
    variable window
    variable bandwidth_settling
    set option [options $args [dict create v_inc $v_inc vdd {} codes 0] {v_inc vdd}]
    set codes [code_list [dict get $option codes]]
    set wave [read_wave $file [bb_names]]
    set segments [by_code [segments $wave [dict get $option vdd]]]
    set applied [lmap segment $segments {dict get $segment code}]
    if {$applied ne $codes} {
        fail "$file: the run applies codes [join $applied {, }], not [join $codes {, }]"
    }

    set frequencies [list 0.0 $tone -$tone $second_tone -$second_tone]
    set reference [dict get $option v_inc]
    set bandwidths {}
    set levels {}
    foreach segment $segments {
        set code [dict get $segment code]
        lassign [window $wave $segment $window $bandwidth_settling] first count
        set terms [baseband_terms $wave $frequencies $first $count]
        set h10 [magnitude [term $terms $frequencies $tone]]
        set h40 [magnitude [term $terms $frequencies $second_tone]]
        dict set bandwidths bw_code${code}_mhz [pole_mhz $h10 $h40]
        dict set levels h10_db_$code [db [expr {$h10 / $reference}] "the +10 MHz term at code $code"]
        dict set levels h40_db_$code [db [expr {$h40 / $reference}] "the +40 MHz term at code $code"]
    }
    set farthest [farthest_from [dict values $bandwidths] 40.0]
    return [dict merge [dict create bw_mhz $farthest] $bandwidths $levels]
}

proc temra::measure::code_list {text} {
    if {[catch {llength $text} size] || $size == 0} {
        fail "option --codes must list phase codes, not '$text'"
    }
    foreach code $text {
        if {![regexp {^[0-9]{1,2}$} $code] || [scan $code %d] > 15} {
            fail "option --codes must list phase codes from 0 to 15, not '$text'"
        }
        lappend codes [scan $code %d]
    }
    if {[llength [lsort -unique $codes]] != [llength $codes]} {
        fail "option --codes lists a code twice: '$text'"
    }
    return [lsort -integer $codes]
}

proc temra::measure::startup {file args} {
    set option [options $args [dict create f_lo {} nodes {}] {f_lo} {f_lo nodes}]
    set nodes [string tolower [dict get $option nodes]]
    set wave [read_wave $file [concat v(vdd) $nodes]]
    set step [dict get $wave step]
    set count [dict get $wave count]

    # one LO period of samples
    set period [expr {1.0 / ([dict get $option f_lo] * $step)}]
    if {abs($period - round($period)) > 1e-6 * $period} {
        fail "$file: one LO period is [format %.6g $period] samples, not a whole number"
    }
    set period [expr {int(round($period))}]
    if {$period >= $count} {
        fail "$file: the run is shorter than one LO period"
    }

    # supply at 90%
    set supply [column $wave v(vdd)]
    set final [lindex $supply end]
    if {$final <= 0} {
        fail "$file: the supply ends at [format %.4g $final] V"
    }
    set target [expr {0.9 * $final}]
    set index 0
    foreach value $supply {
        if {$value >= $target} break
        incr index
    }
    if {$index == 0} {
        set supply_time [dict get $wave start]
    } else {
        set before [lindex $supply [expr {$index - 1}]]
        set supply_time [expr {[dict get $wave start] + ($index - 1 + ($target - $before) / ($value - $before)) * $step}]
    }

    # last time any running mean is 10 mV off its final value
    set settled [expr {[dict get $wave start] + ($period - 1) * $step}]
    foreach node $nodes {
        set sums [list 0.0]
        set sum 0.0
        foreach value [column $wave $node] {
            set sum [expr {$sum + $value}]
            lappend sums $sum
        }
        set means {}
        for {set i $period} {$i <= $count} {incr i} {
            lappend means [expr {([lindex $sums $i] - [lindex $sums [expr {$i - $period}]]) / $period}]
        }
        set end [lindex $means end]
        for {set i [expr {[llength $means] - 1}]} {$i >= 0} {incr i -1} {
            if {abs([lindex $means $i] - $end) > 0.01} break
        }
        if {$i < 0} continue
        set outside [expr {abs([lindex $means $i] - $end) - 0.01}]
        set inside [expr {0.01 - abs([lindex $means [expr {$i + 1}]] - $end)}]
        set time [expr {[dict get $wave start] + ($i + $period - 1 + $outside / ($outside + $inside)) * $step}]
        set settled [expr {max($settled, $time)}]
    }
    return [dict create settle_ns [expr {($settled - $supply_time) * 1e9}]]
}

# Phase margin of one return ratio T, given as frequency, real and imaginary lists. T is
# positive at low frequency for negative feedback, and the margin is 180 degrees plus the
# unwrapped phase where abs(T) crosses 1, the worst crossing if there are several. A loop that
# stays under 1 everywhere has nothing to cross and gets 180. Returns {margin frequency}.
proc temra::measure::phase_margin {frequencies re im what} {
    variable pi
    if {[llength $frequencies] < 2} {
        fail "$what: fewer than two frequencies"
    }
    set phases {}
    set magnitudes {}
    set previous ""
    foreach f $frequencies a $re b $im {
        if {$previous ne "" && $f <= $previous} {
            fail "$what: frequency does not increase at [format %.6g $f] Hz"
        }
        set previous $f
        set magnitude [expr {hypot($a, $b)}]
        if {$magnitude == 0} {
            fail "$what: the return ratio is zero at [format %.6g $f] Hz"
        }
        set phase [expr {atan2($b, $a) * 180.0 / $pi}]
        if {[llength $phases] > 0} {
            set last [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $last) / 360.0)}]
        }
        lappend phases $phase
        lappend magnitudes $magnitude
    }
    if {cos([lindex $phases 0] * $pi / 180.0) <= 0} {
        fail "$what: T is [format %.4g [lindex $re 0]] [format %+.4g [lindex $im 0]]j at\
            [format %.4g [lindex $frequencies 0]] Hz, which is positive feedback (a probe the\
            wrong way round, or a loop that latches)"
    }
    if {[lindex $magnitudes end] > 1} {
        fail "$what: abs(T) is still [format %.4g [lindex $magnitudes end]] at\
            [format %.4g [lindex $frequencies end]] Hz, so the sweep ends before the loop crosses 1"
    }

    set margin ""
    set crossing ""
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {($m0 - 1.0) * ($m1 - 1.0) > 0 || $m0 == $m1} continue
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]
        set phase [expr {$p0 + $share * ($p1 - $p0)}]
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        set here [expr {$f0 * ($f1 / $f0) ** $share}]
        set value [expr {180.0 + $phase}]
        if {$margin eq "" || $value < $margin} {
            set margin $value
            set crossing $here
        }
    }
    if {$margin eq ""} {
        return [list 180.0 0.0]
    }
    return [list $margin $crossing]
}

proc temra::measure::stability {file args} {
    options $args {} {}
    set table [read_table $file frequency {gap_re gap_im held_re held_im}]
    set frequencies [dict get $table scale]
    set columns [dict get $table columns]
    set result {}
    set worst ""
    foreach state {gap held} {
        lassign [phase_margin $frequencies [dict get $columns ${state}_re] \
            [dict get $columns ${state}_im] "$file, LO $state"] margin crossing
        dict set result pm_${state}_deg $margin
        dict set result unity_${state}_mhz [expr {$crossing * 1e-6}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return [dict merge [dict create phase_margin_deg $worst] $result]
}

# Noise figure estimate for a source at 290 K, RF part and baseband part.
#
# The RF part is the .noise run with the LO held in phase 0: the element's input-referred
# noise over a lone 50 ohm resistor's own, at each frequency of the table. The deck keeps the
# source and that reference at 290 K while the circuit sits at the corner's temperature, and
# the reference must read 4kT times 50 ohm at 290 K, or else the deck's temperature setting
# has stopped working.
#
# The baseband part comes from a transient of the same deck at code 0 with the LO running. Its
# +10 MHz term gives the conversion gain G, and a quadrature probe current of i_probe a node at
# +f_probe gives the wanted-mode admittance g + jb of the baseband nodes. Every part of g
# (R_BB, the switches and the array's own output) is counted as thermal noise at the node, so
# y holds 2 * 4kT Re(Z) at +10 MHz, where Z = 1 / (g + jb * 10 MHz / f_probe) and T is the
# circuit's temperature (the temp option, in C). Referred to the source through G^2 / 2, and
# over the source's 4kT0 * 50 ohm, that is 4 Re(Z) / (50 G^2) * T / T0.
proc temra::measure::noise {file args} {
    variable v_inc
    variable tone
    variable window
    variable settling
    variable reference_ohm
    variable bb_columns
    variable boltzmann
    variable noise_kelvin
    variable reference_tolerance
    set option [options $args \
        [dict create source {} baseband {} i_probe {} f_probe {} v_inc $v_inc temp {}] \
        {i_probe f_probe v_inc} {source baseband i_probe f_probe temp}]
    set circuit_kelvin [kelvin [dict get $option temp]]

    # RF part
    set element [read_table $file frequency {element}]
    set source [read_table [dict get $option source] frequency {source}]
    set frequencies [dict get $element scale]
    if {$frequencies ne [dict get $source scale]} {
        fail "$file and [dict get $option source] hold different frequencies"
    }
    set expected [expr {sqrt(4.0 * $boltzmann * $noise_kelvin * $reference_ohm)}]
    set rf_factor ""
    foreach f $frequencies total [dict get $element columns element] own [dict get $source columns source] {
        if {!($own > 0) || !($total > 0)} {
            fail "$file: a noise density of zero at [format %.6g $f] Hz"
        }
        if {abs($own / $expected - 1.0) > $reference_tolerance} {
            set seen [expr {$own ** 2 / (4.0 * $boltzmann * $reference_ohm)}]
            fail "[dict get $option source]: the reference reads [format %.5g $own] V/sqrt(Hz) at\
                [format %.6g $f] Hz, which is a 50 ohm resistor at [format %.2f $seen] K, not at\
                [format %.0f $noise_kelvin] K ([format %.5g $expected] V/sqrt(Hz))"
        }
        set factor [expr {($total / $own) ** 2}]
        if {$rf_factor eq "" || $factor > $rf_factor} {
            set rf_factor $factor
        }
    }

    # baseband part
    set wave [read_wave [dict get $option baseband] $bb_columns]
    lassign [window $wave [whole_run $wave] $window $settling] first count
    set f_probe [dict get $option f_probe]
    set probe_frequencies [list 0.0 $tone -$tone $f_probe -$f_probe]
    set terms [baseband_terms $wave $probe_frequencies $first $count]
    set signal [side_term $wave $terms $probe_frequencies $tone "signal"]
    set probe [side_term $wave $terms $probe_frequencies $f_probe "probe"]
    set gain [expr {[magnitude $signal] / [dict get $option v_inc]}]

    # admittance from Z = y / (2 i_probe)
    lassign $probe y_re y_im
    set scale [expr {2.0 * [dict get $option i_probe]}]
    set size [expr {$y_re ** 2 + $y_im ** 2}]
    set conductance [expr {$scale * $y_re / $size}]
    set susceptance [expr {-$scale * $y_im / $size}]
    if {$conductance <= 0} {
        fail "[dict get $wave file]: the probe sees a conductance of [format %.4g $conductance] S,\
            so its sign or phase is wrong"
    }
    set susceptance [expr {$susceptance * $tone / $f_probe}]
    set resistance [expr {$conductance / ($conductance ** 2 + $susceptance ** 2)}]
    set bb_factor [expr {4.0 * $resistance / ($reference_ohm * $gain ** 2)
        * $circuit_kelvin / $noise_kelvin}]

    return [dict create \
        nf_db [expr {10.0 * log10($rf_factor + $bb_factor)}] \
        nf_rf_db [expr {10.0 * log10($rf_factor)}] \
        nf_bb_db [expr {10.0 * log10($bb_factor)}] \
        gain_db [expr {20.0 * log10($gain)}] \
        bb_ohm $resistance]
}

# A temperature in C, as signoff gives it, in kelvin.
proc temra::measure::kelvin {celsius} {
    if {![string is double -strict $celsius] || [catch {expr {double($celsius)}} value]
            || !($value > -273.15) || $value > 1000} {
        fail "option --temp must be the circuit's temperature in C, not '$celsius'"
    }
    return [expr {$value + 273.15}]
}

# The term at +frequency, which must outweigh its image at -frequency, or else I and Q are
# swapped or the tone is missing.
proc temra::measure::side_term {wave terms frequencies frequency what} {
    set wanted [term $terms $frequencies $frequency]
    set image [term $terms $frequencies -$frequency]
    if {!([magnitude $wanted] > 10.0 * [magnitude $image])} {
        fail "[dict get $wave file]: the $what term at [format %.6g $frequency] Hz is\
            [format %.3g [magnitude $wanted]] V against [format %.3g [magnitude $image]] V at its\
            image, so I and Q are swapped or the $what is missing"
    }
    return $wanted
}

# Out-of-band IIP3 from one transient at code 0: two blockers of incident amplitude v_b whose
# third-order product lands at +10 MHz in y, and a reference tone of v_ref at -10 MHz for the
# in-band gain. The product is referred to the input through that gain, and
# IIP3 = P_b + (P_b - P_im3) / 2 with powers into 50 ohm. Its many products are taken as
# Fourier terms over 100 ns of whole periods.
proc temra::measure::iip3 {file args} {
    variable tone
    variable reference_ohm
    variable fourier_window
    variable settling
    set option [options $args [dict create v_b 0.0316228 v_ref 0.01 vdd {}] {v_b v_ref vdd}]
    set wave [read_wave $file [bb_names]]
    set segments [segments $wave [dict get $option vdd]]
    lassign [window $wave [find_code $wave $segments 0] $fourier_window $settling] first count
    set reference [magnitude [baseband $wave -$tone $first $count]]
    set product [magnitude [baseband $wave $tone $first $count]]
    set gain [expr {$reference / [dict get $option v_ref]}]
    if {$gain < 0.01} {
        fail "$file: the -10 MHz reference term is [format %.3g $reference] V, over 40 dB under\
            the reference tone, so the tone is missing"
    }
    set referred [expr {$product / $gain}]
    set v_b [dict get $option v_b]
    if {!($referred > 0)} {
        fail "$file: no third-order product at +10 MHz"
    }
    set p_b [expr {10.0 * log10($v_b ** 2 / (2.0 * $reference_ohm) / 1e-3)}]
    set p_im3 [expr {10.0 * log10($referred ** 2 / (2.0 * $reference_ohm) / 1e-3)}]
    return [dict create oob_iip3_dbm [expr {$p_b + ($p_b - $p_im3) / 2.0}] \
        im3_dbc [expr {$p_im3 - $p_b}] gain_ref_db [expr {20.0 * log10($gain)}]]
}

# Agreement check

# The least-squares window against the Fourier window of whole periods, on one waveform of a
# bench run with its longer earlier settings (130 ns a code, or 70 ns for S11). The Fourier
# term takes the last 100 ns (40 ns) of each code, as those benches did. The least-squares
# window is placed as a short run would have it, settling after the code step. Kind law also
# reads conv files, and bandwidth reads code 0 only.
proc temra::measure::agreement {file args} {
    variable v_inc
    variable tone
    variable second_tone
    variable window
    variable settling
    variable bandwidth_settling
    variable s11_window
    variable s11_settling
    variable s11_offset
    variable fourier_window
    variable s11_fourier_window
    variable reference_ohm
    variable code_columns
    set option [options $args \
        [dict create kind {} settling {} f_rf {} f_off $s11_offset v_inc $v_inc vdd {}] \
        {settling f_rf f_off v_inc vdd} {kind}]
    set kind [dict get $option kind]
    if {$kind ni {law s11 bandwidth}} {
        fail "option --kind must be law, s11 or bandwidth, not '$kind'"
    }
    if {$kind eq "s11"} {
        if {[dict get $option f_rf] eq ""} {
            fail "option --f_rf is required with --kind s11"
        }
        set long $s11_fourier_window
        set short $s11_window
        set lead $s11_settling
    } else {
        set long $fourier_window
        set short $window
        set lead [expr {$kind eq "bandwidth" ? $bandwidth_settling : $settling}]
    }
    if {[dict get $option settling] ne ""} {
        set lead [dict get $option settling]
    }

    if {$kind eq "s11"} {
        set wave [read_wave $file [concat v(rf_in) i(vrf) $code_columns ?v(vdd)]]
    } else {
        set wave [read_wave $file [concat [bb_names] ?i(vvdd)]]
    }
    set segments [by_code [segments $wave [dict get $option vdd]]]
    set result [dict create]
    switch -- $kind {
        law {
            foreach segment $segments {
                set code [dict get $segment code]
                lassign [window $wave $segment $long 0.0] first count
                dict set fourier $code [baseband $wave $tone $first $count]
                lassign [window_after $wave $segment $lead $short] first count
                dict set fitted $code [tone_term $wave $first $count]
            }
            set gains {}
            set phases {}
            foreach code [dict keys $fourier] {
                set a [dict get $fourier $code]
                set b [dict get $fitted $code]
                set gain [expr {20.0 * log10([magnitude $b] / [magnitude $a])}]
                set phase [wrap_deg [expr {[angle_deg $b] - [angle_deg $a]}]]
                dict set result gain_diff_db_$code $gain
                dict set result phase_diff_deg_$code $phase
                lappend gains $gain
                lappend phases $phase
            }
            set v [dict get $option v_inc]
            set old [law_figures $fourier $v]
            set new [law_figures $fitted $v]
            set result [dict merge [dict create \
                worst_gain_diff_db [farthest_from $gains 0.0] \
                worst_phase_diff_deg [farthest_from $phases 0.0] \
                law_pp_db_fourier [dict get $old law_pp_db] \
                law_pp_db_lsq [dict get $new law_pp_db] \
                phase_rms_deg_fourier [dict get $old phase_rms_deg] \
                phase_rms_deg_lsq [dict get $new phase_rms_deg]] $result]
            if {[has_column $wave i(vvdd)] && [has_column $wave v(vdd)]} {
                set segment [lindex $segments 0]
                lassign [window $wave $segment $long 0.0] first count
                dict set result power_mw_fourier [expr {[mean_power $wave $first $count] * 1e3}]
                lassign [window_after $wave $segment $lead $short] first count
                dict set result power_mw_lsq [expr {[mean_power $wave $first $count] * 1e3}]
            }
        }
        s11 {
            set f_rf [dict get $option f_rf]
            set frequencies [s11_frequencies $f_rf [expr {$f_rf + [dict get $option f_off]}]]
            set differences {}
            set old {}
            set new {}
            foreach segment $segments {
                set code [dict get $segment code]
                set where "code $code in $file"
                lassign [window $wave $segment $long 0.0] first count
                set a [reflection_db {*}[port_terms $wave $first $count [list $f_rf] $f_rf] $reference_ohm $where]
                lassign [window_after $wave $segment $lead $short] first count
                set b [reflection_db {*}[port_terms $wave $first $count $frequencies $f_rf] $reference_ohm $where]
                dict set result s11_diff_db_$code [expr {$b - $a}]
                lappend differences [expr {$b - $a}]
                lappend old $a
                lappend new $b
            }
            set result [dict merge [dict create \
                worst_s11_diff_db [farthest_from $differences 0.0] \
                s11_db_fourier [worst_of $old max] \
                s11_db_lsq [worst_of $new max]] $result]
        }
        bandwidth {
            set segment [find_code $wave $segments 0]
            set frequencies [list 0.0 $tone -$tone $second_tone -$second_tone]
            lassign [window $wave $segment $long 0.0] first count
            set a10 [magnitude [baseband $wave $tone $first $count]]
            set a40 [magnitude [baseband $wave $second_tone $first $count]]
            lassign [window_after $wave $segment $lead $short] first count
            set terms [baseband_terms $wave $frequencies $first $count]
            set b10 [magnitude [term $terms $frequencies $tone]]
            set b40 [magnitude [term $terms $frequencies $second_tone]]
            set result [dict create \
                bw_mhz_fourier [pole_mhz $a10 $a40] \
                bw_mhz_lsq [pole_mhz $b10 $b40] \
                h10_diff_db [expr {20.0 * log10($b10 / $a10)}] \
                h40_diff_db [expr {20.0 * log10($b40 / $a40)}]]
        }
    }
    return $result
}

# Command line

proc temra::measure::main {arguments} {
    set modes {conv law s11 bandwidth startup stability noise iip3 agreement}
    set usage "usage: temra_measure.tcl [join $modes |] FILE ?--option value ...?"
    if {[llength $arguments] < 2} {
        fail $usage
    }
    set arguments [lassign $arguments mode file]
    if {$mode ni $modes} {
        fail "unknown mode '$mode'; $usage"
    }
    set figures [$mode $file {*}$arguments]
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            set text [format %.4f $value]
            if {$text eq "-0.0000"} {
                set text 0.0000
            }
            puts "$name = $text"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {temra::measure::main $::argv} message]} {
        puts "Error: $message"
        exit 1
    }
    exit 0
}
