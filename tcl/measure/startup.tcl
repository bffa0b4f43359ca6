# Temra measurement: start-up settling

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
        set means [period_means $wave $node $period]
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
