# Temra measurement: conversion gain, power and LO gap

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
