# Known-answer tests of the measurement script: phase margin

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Stability

# Writes a table of return ratios for the gap and held states, each a command that maps a
# frequency to {re im}, on a log sweep of 40 points a decade from 1 kHz to 100 GHz.
proc loop_file {name gap held} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [format " %-15s %-15s %-15s %-15s %-15s" frequency gap_re gap_im held_re held_im]
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 40.0)}]
        puts $channel [format " %.8e  %.8e  %.8e  %.8e  %.8e" $f {*}[{*}$gap $f] {*}[{*}$held $f]]
    }
    close $channel
    return $path
}

# T = gain / (1 + j f / pole)^order
proc poles {gain pole order f} {
    set re 1.0
    set im 0.0
    for {set n 0} {$n < $order} {incr n} {
        lassign [list [expr {$re - $im * $f / $pole}] [expr {$im + $re * $f / $pole}]] re im
    }
    set size [expr {$re * $re + $im * $im}]
    return [list [expr {$gain * $re / $size}] [expr {-$gain * $im / $size}]]
}

# Closed forms: one pole with gain 2 crosses at sqrt(3) times the pole with 120 degrees of
# margin; two equal poles with gain 4 cross at sqrt(3) times the pole with 60 degrees.
set one_pole {poles 2 1e6 1}
set two_poles {poles 4 1e8 2}

test stability-1 {one pole and two poles with known margins} -body {
    set figures [temra::measure::stability [loop_file loop_a.txt $one_pole $two_poles]]
    list [format %.1f [figure $figures pm_gap_deg]] [format %.1f [figure $figures pm_held_deg]] \
        [format %.3f [expr {[figure $figures unity_held_mhz] / (100 * sqrt(3))}]]
} -result {120.0 60.0 1.000}

test stability-2 {the worse state is the figure, held state worse} -body {
    format %.1f [figure [temra::measure::stability [loop_file loop_b.txt $one_pole $two_poles]] phase_margin_deg]
} -result 60.0

test stability-3 {the worse state is the figure, gap state worse} -body {
    format %.1f [figure [temra::measure::stability [loop_file loop_c.txt $two_poles $one_pole]] phase_margin_deg]
} -result 60.0

test stability-4 {the phase is unwrapped through -180: three poles with gain 27 give -31.6 degrees} -body {
    set figures [temra::measure::stability [loop_file loop_d.txt {poles 27 1e7 3} $one_pole]]
    format %.1f [figure $figures pm_gap_deg]
} -result -31.6

test stability-5 {a loop under 1 everywhere has nothing to cross and gets 180} -body {
    figure [temra::measure::stability [loop_file loop_e.txt {poles 0.5 1e6 1} $one_pole]] pm_gap_deg
} -result 180.0

test stability-6 {positive feedback at the lowest frequency (a sign error) is refused} -body {
    temra::measure::stability [loop_file loop_f.txt {poles -4 1e8 2} $one_pole]
} -returnCodes error -match glob -result {*positive feedback*}

test stability-7 {a sweep that ends above 1 is refused} -body {
    temra::measure::stability [loop_file loop_g.txt {poles 1e9 1e3 1} $one_pole]
} -returnCodes error -match glob -result {*sweep ends before the loop crosses 1*}

test stability-8 {a missing column is refused} -body {
    set path [makeFile " frequency gap_re gap_im held_re\n 1e3 1 0 1\n 1e4 1 0 1" loop_h.txt]
    temra::measure::stability $path
} -returnCodes error -match glob -result {*missing column held_im*}

finish_tests
