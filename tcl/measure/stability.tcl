# Temra measurement: phase margin of the Rf loop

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
