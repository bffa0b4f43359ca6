# Temra measurement: code segments and their windows

# Splits the run where the phase code or mute changes. A bit counts as 0 below 10% and as 1
# above 90% of the supply, taken from v(vdd) where the file has it and otherwise from the vdd
# option. While v(mute) is high the setting is mute, whatever the code bits say. Returns a list
# of dicts with code (a number, or mute), first and end (one past the last sample).
proc temra::measure::settings {wave vdd} {
    variable code_columns
    variable glitch
    set file [dict get $wave file]
    set count [dict get $wave count]
    set bits {}
    foreach name $code_columns {
        lappend bits [column $wave $name]
    }
    if {[has_column $wave v(mute)]} {
        set mute [column $wave v(mute)]
    } else {
        set mute [lrepeat $count 0.0]
    }
    if {[has_column $wave v(vdd)]} {
        set supply [column $wave v(vdd)]
    } elseif {$vdd ne ""} {
        set supply [lrepeat $count $vdd]
    } else {
        fail "$file: missing column v(vdd), needed to read the code bits (or give --vdd)"
    }

    # runs, -1 while a bit is between the rails
    set runs {}
    set previous ""
    set index 0
    foreach b0 [lindex $bits 0] b1 [lindex $bits 1] b2 [lindex $bits 2] b3 [lindex $bits 3] \
            muted $mute level $supply {
        set low [expr {0.1 * $level}]
        set high [expr {0.9 * $level}]
        if {$muted > $low && $muted < $high} {
            set code -1
        } elseif {$muted > $high} {
            set code mute
        } elseif {($b0 > $low && $b0 < $high) || ($b1 > $low && $b1 < $high)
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
    set settings {}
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
        if {$code eq "-1"} {
            foreach name [concat $code_columns v(mute)] values [concat $bits [list $mute]] {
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
        lappend settings [dict create code $code first $first end $end]
    }
    return $settings
}

# The settings of the phase code, one a code, with mute left out.
proc temra::measure::segments {wave vdd} {
    set file [dict get $wave file]
    set segments [lmap setting [settings $wave $vdd] {
        expr {[dict get $setting code] eq "mute" ? [continue] : $setting}
    }]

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

# The one setting with mute high. A table with a v(mute) column must hold exactly one.
proc temra::measure::mute_segment {wave vdd} {
    set file [dict get $wave file]
    if {![has_column $wave v(mute)]} {
        fail "$file: missing column v(mute), needed for the mute window"
    }
    set found [lmap setting [settings $wave $vdd] {
        expr {[dict get $setting code] eq "mute" ? $setting : [continue]}
    }]
    if {[llength $found] == 0} {
        fail "$file: mute is never high, so the run has no mute window"
    }
    if {[llength $found] > 1} {
        fail "$file: mute is applied twice, at [ns $wave [dict get [lindex $found 0] first]] ns\
            and at [ns $wave [dict get [lindex $found 1] first]] ns"
    }
    return [lindex $found 0]
}

# Returns {first count} of the last seconds of a segment, after checking that the segment
# also holds the settling time ahead of them.
proc temra::measure::window {wave segment seconds settling} {
    set file [dict get $wave file]
    set step [dict get $wave step]
    set samples [samples $wave $seconds]
    dict with segment {}
    set length [expr {($end - $first) * $step}]
    set name [expr {$code eq "mute" ? "mute segment" : "segment of code $code"}]
    if {$length < $seconds + $settling - 1e-3 * $step} {
        fail "$file: the $name from [ns $wave $first] to [ns $wave $end] ns lasts\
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
