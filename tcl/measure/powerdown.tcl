# Temra measurement: power-down and wake-up

# Figures of one run that holds en low from its start, with the LO, the clock and the RF tone
# running, and then raises it once. The off window is the 50 ns before en starts to rise, after
# at least 25 ns of settling, and the on window is the last 50 ns of the run.
#   off_current_ua    supply current in the off window, a mean over whole LO periods
#   off_isolation_db  the +10 MHz term of y in the off window over the one in the on window
#   wake_ns           en's 50% rise to the moment every node is settled (see wake_time)
proc temra::measure::powerdown {file args} {
    variable window
    variable settling
    variable tone
    variable v_inc
    variable bb_columns
    set option [options $args [dict create f_lo {} v_inc $v_inc nodes [concat v(xcore.rf_bus) $bb_columns]] \
        {f_lo v_inc} {f_lo nodes}]
    set f_lo [dict get $option f_lo]
    set nodes [string tolower [dict get $option nodes]]
    set wave [read_wave $file [lsort -unique [concat $bb_columns $nodes v(en) q_vvdd v(vdd)]]]
    set count [dict get $wave count]
    set samples [samples $wave $window]
    set period [lo_samples $wave $f_lo]
    if {$samples % $period} {
        fail "$file: a window of [format %.0f [expr {$window * 1e9}]] ns is not a whole number of LO\
            periods"
    }

    # off and on windows
    lassign [en_edge $wave] rise low_end
    set off [expr {$low_end - $samples}]
    if {$off < [samples $wave $settling]} {
        fail "$file: en starts to rise at [ns $wave [expr {$low_end - 1}]] ns, before the\
            [format %.0f [expr {($settling + $window) * 1e9}]] ns of settling and window"
    }
    set on [expr {$count - $samples}]
    if {[dict get $wave start] + $on * [dict get $wave step] <= $rise} {
        fail "$file: the run ends [format %.3f [expr {([dict get $wave start] + ($count - 1)\
            * [dict get $wave step] - $rise) * 1e9}]] ns after en rises, less than a\
            [format %.0f [expr {$window * 1e9}]] ns window"
    }

    # supply current, positive out of the supply
    set on_current [supply_current $wave $on $samples]
    if {!($on_current > 0)} {
        fail "$file: the supply takes in [format %.4g [expr {-$on_current * 1e3}]] mA with en high,\
            so q_vvdd has the wrong sign or vvdd is not the supply"
    }
    set off_current [supply_current $wave $off $samples]

    # isolation
    set on_term [magnitude [tone_term $wave $on $samples]]
    if {!($on_term > 0.01 * [dict get $option v_inc])} {
        fail "$file: the +10 MHz term with en high is [format %.3g [expr {$on_term * 1e3}]] mV, over\
            40 dB under the input tone, so the tone is missing"
    }
    set isolation [db [expr {[magnitude [tone_term $wave $off $samples]] / $on_term}] \
        "the +10 MHz term with en low"]

    # wake-up, the last node to settle
    set times {}
    foreach node $nodes {
        regsub -all {[^a-z0-9]+} [lindex [split [string trimright [string range $node 2 end] )] .] end] _ name
        dict set times wake_${name}_ns [expr {[wake_time $wave $node $period $rise $f_lo] * 1e9}]
    }
    return [dict merge [dict create \
        off_current_ua [expr {$off_current * 1e6}] \
        off_isolation_db $isolation \
        wake_ns [worst_of [dict values $times] max] \
        on_current_ma [expr {$on_current * 1e3}]] $times]
}

# Samples in one LO period, which must be a whole number.
proc temra::measure::lo_samples {wave f_lo} {
    set period [expr {1.0 / ($f_lo * [dict get $wave step])}]
    if {abs($period - round($period)) > 1e-6 * $period} {
        fail "[dict get $wave file]: one LO period is [format %.6g $period] samples, not a whole number"
    }
    return [expr {int(round($period))}]
}

# Mean supply current out of vvdd over the count steps that end at sample first + count - 1, in
# A. It is taken from the charge q_vvdd, which the deck integrates at the simulator's own time
# points, because the LO driver's current comes in spikes of a few ps at the LO edges, and a mean
# of the samples misses or over-weights them. At fast_hot with en low it read 109 uA where the
# charge gives 22 uA.
proc temra::measure::supply_current {wave first count} {
    if {$first < 1} {
        fail "[dict get $wave file]: a supply window that starts at the first sample has no charge\
            ahead of it"
    }
    set charge [column $wave q_vvdd]
    set delta [expr {[lindex $charge [expr {$first + $count - 1}]] - [lindex $charge [expr {$first - 1}]]}]
    return [expr {-$delta / ($count * [dict get $wave step])}]
}

# en's one rise. en must start under 10% of the supply, cross 50% of it once going up and never
# coming down, and end over 90%. Returns the time of the 50% crossing and the index one past the
# last sample under 10% ahead of it.
proc temra::measure::en_edge {wave} {
    set file [dict get $wave file]
    set start [dict get $wave start]
    set step [dict get $wave step]
    set en [column $wave v(en)]
    set supply [column $wave v(vdd)]
    if {!([lindex $en 0] < 0.1 * [lindex $supply 0])} {
        fail "$file: en is [format %.4g [lindex $en 0]] V at the start of the run, not low"
    }
    if {!([lindex $en end] > 0.9 * [lindex $supply end])} {
        fail "$file: en is [format %.4g [lindex $en end]] V at the end of the run, not high"
    }

    # crossings of half the supply
    set rises {}
    set falls 0
    set index 0
    foreach value $en level $supply {
        set above [expr {$value - 0.5 * $level}]
        if {$index > 0} {
            if {$before < 0 && $above >= 0} {
                lappend rises [list [expr {$start + ($index - 1 + $before / ($before - $above)) * $step}] $index]
            } elseif {$before > 0 && $above <= 0} {
                incr falls
            }
        }
        set before $above
        incr index
    }
    if {[llength $rises] != 1 || $falls > 0} {
        fail "$file: en must rise once and stay high, but it rises [llength $rises] times and falls\
            $falls times"
    }
    lassign [lindex $rises 0] rise index
    while {!([lindex $en $index] < 0.1 * [lindex $supply $index])} {
        incr index -1
    }
    return [list $rise [expr {$index + 1}]]
}

# Wake-up of one node: the time from en's rise to the last moment at which the node lies more
# than wake_band from its final waveform, or 0 if it never does. The node is first averaged over
# one LO period, which takes out the LO and its harmonics, and its final waveform (a level and
# the terms at the tone and at f_lo +- tone, each with its image) is fitted over the last 50 ns.
# The tones are fitted out because the outputs carry 22 mV of the 10 MHz tone and the gate bus
# the RF tone, either of which would otherwise read as unsettled to the end of the run.
#
# A node that has not settled within the run fails rather than read short. That is a level that
# moves by more than wake_drift from the 50 ns before the last, or a node still outside the band
# inside the last 50 ns.
proc temra::measure::wake_time {wave node period rise f_lo} {
    variable window
    variable tone
    variable wake_band
    variable wake_drift
    set file [dict get $wave file]
    set step [dict get $wave step]

    # one LO period's mean, placed at the middle of its samples
    set means [period_means $wave $node $period]
    set start [expr {[dict get $wave start] + 0.5 * ($period - 1) * $step}]
    set averaged [dict create file $file start $start step $step count [llength $means] columns {}]

    # final waveform, and the level of the window before
    set samples [samples $wave $window]
    set last [expr {[llength $means] - $samples}]
    set before [expr {$last - $samples}]
    set first [expr {max(0, int(ceil(($rise - $start) / $step - 1e-9)))}]
    if {$before < $first} {
        fail "$file: the run ends too soon after en rises for two\
            [format %.0f [expr {$window * 1e9}]] ns windows, which fit the final value of $node"
    }
    set frequencies [list 0.0 $tone -$tone [expr {$f_lo - $tone}] [expr {$tone - $f_lo}] \
        [expr {$f_lo + $tone}] [expr {-$f_lo - $tone}]]
    set terms [least_squares $averaged $frequencies $last [lrange $means $last end]]
    set earlier [least_squares $averaged $frequencies $before [lrange $means $before [expr {$last - 1}]]]
    set level [lindex $terms 0 0]
    set drift [expr {$level - [lindex $earlier 0 0]}]
    if {abs($drift) > $wake_drift} {
        fail "$file: $node moves by [format %+.2f [expr {$drift * 1e3}]] mV between the last two\
            [format %.0f [expr {$window * 1e9}]] ns windows, so it has not settled within the run"
    }

    # distance from the final waveform, from the end of the run back to en's rise
    set tones {}
    foreach frequency [lrange $frequencies 1 end] term [lrange $terms 1 end] {
        lappend tones [expr {2 * acos(-1.0) * $frequency}] {*}$term
    }
    set outside ""
    for {set i [expr {[llength $means] - 1}]} {$i >= $first} {incr i -1} {
        set time [expr {$start + $i * $step}]
        set value [expr {[lindex $means $i] - $level}]
        foreach {omega re im} $tones {
            set value [expr {$value - $re * cos($omega * $time) + $im * sin($omega * $time)}]
        }
        if {abs($value) > $wake_band} {
            set outside $i
            break
        }
        set inside [expr {abs($value)}]
    }
    if {$outside eq ""} {
        return 0.0
    }
    if {$outside >= $last} {
        fail "$file: $node is [format %.1f [expr {abs($value) * 1e3}]] mV from its final waveform at\
            [format %.3f [expr {$time * 1e9}]] ns, inside the last [format %.0f [expr {$window * 1e9}]] ns,\
            so it has not settled within the run"
    }
    set share [expr {(abs($value) - $wake_band) / (abs($value) - $inside)}]
    return [expr {$start + ($outside + $share) * $step - $rise}]
}
