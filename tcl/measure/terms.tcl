# Temra measurement: tone terms, levels and worst values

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

# The largest (max) or smallest (min) of a list of numbers.
proc temra::measure::worst_of {values sense} {
    if {[llength $values] == 0} {
        fail "nothing to take the worst of"
    }
    return [tcl::mathfunc::$sense {*}$values]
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
