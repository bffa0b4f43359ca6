# Known-answer tests of the measurement script: start-up settling

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Start-up

proc startup_row {i t} {
    set ns [expr {$t * 1e9}]
    set supply [expr {1.8 * min($ns / 10.0, 1.0)}]
    set ripple [expr {0.2 * sin(2 * $::pi * 1e9 * $t)}]
    set a [expr {min(max(($ns - 20.0) / 20.0, 0.0), 1.0) + $ripple}]
    set b [expr {0.4 + 0.5 * min(max(($ns - 10.0) / 15.0, 0.0), 1.0) - $ripple}]
    return [list $supply $a $b]
}

# A ramp of slope s ending at t_end has a one-period running mean within 10 mV of its final
# value from t_end + T - sqrt(0.02 T / s). The supply reaches 90% at 9 ns.
set startup_path [wave_file startup.txt 1e-11 6000 {v(vdd) v(a) v(b)} startup_row]
set settle_a [expr {40.0 + 1.0 - sqrt(0.02 * 1.0 / 0.05) - 9.0}]
set settle_b [expr {25.0 + 1.0 - sqrt(0.02 * 1.0 / (0.5 / 15)) - 9.0}]

test startup-1 {one node with a known settling time} -body {
    near [figure [temra::measure::startup $startup_path --f_lo 1e9 --nodes v(b)] settle_ns] $settle_b 0.02
} -result ok

test startup-2 {the later node sets the figure, listed first} -body {
    near [figure [temra::measure::startup $startup_path --f_lo 1e9 --nodes {v(a) v(b)}] settle_ns] $settle_a 0.02
} -result ok

test startup-3 {the later node sets the figure, listed last} -body {
    near [figure [temra::measure::startup $startup_path --f_lo 1e9 --nodes {v(b) v(a)}] settle_ns] $settle_a 0.02
} -result ok

test startup-4 {an LO period that is not a whole number of samples is refused} -body {
    temra::measure::startup $startup_path --f_lo 1.2e9 --nodes v(a)
} -returnCodes error -match glob -result {*not a whole number*}

test startup-5 {a missing node column is refused} -body {
    temra::measure::startup $startup_path --f_lo 1e9 --nodes {v(a) v(c)}
} -returnCodes error -match glob -result {*missing column v(c)*}

finish_tests
