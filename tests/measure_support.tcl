# Synthetic tables and common setup of the measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl temra_measure.tcl]
source $script

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base temra_measure_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]
set vdd 1.8
set weights {{16 0} {11 5} {8 8} {5 11}}
set base_columns {v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd) i(vvdd)}

# Wave files

# Writes a file as ngspice wrdata does with wr_singlescale and wr_vecnames. The row command
# is called with the sample index and time and returns the values after time.
proc wave_file {name step count names row} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    set header [format " %-15s" time]
    foreach column $names {
        append header [format " %-15s" $column]
    }
    puts $channel $header
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set line [format " %.8e" $t]
        foreach value [{*}$row $i $t] {
            append line [format "  %.8e" $value]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

proc bits {code} {
    lmap bit {0 1 2 3} {expr {($code >> $bit) & 1 ? $::vdd : 0.0}}
}

# Baseband outputs for a schedule of settings, each a dict of code, length (ns), and tones
# as a list of {frequency amplitude phase_deg}. The outputs are differential about 0 V and
# y = A exp(j (2 pi f t + phase)) for each tone. A setting may set swap to exchange I and Q,
# supply_ma for its supply current, transient {ns scale} to scale the tones over its start,
# offset {re im} to add a constant to y, and decay {re im tau_ns} to add a step that decays
# from its start.
proc baseband_row {schedule i t} {
    set start 0.0
    foreach setting $schedule {
        set end [expr {$start + [dict get $setting length] * 1e-9}]
        if {$t < $end - 1e-15} break
        set start $end
    }
    set re 0.0
    set im 0.0
    set scale 1.0
    if {[dict exists $setting transient]} {
        lassign [dict get $setting transient] length factor
        if {$t < $start + $length * 1e-9} {
            set scale $factor
        }
    }
    foreach tone [dict get $setting tones] {
        lassign $tone frequency amplitude phase
        set amplitude [expr {$amplitude * $scale}]
        set angle [expr {2 * $::pi * $frequency * $t + $phase * $::pi / 180}]
        set re [expr {$re + $amplitude * cos($angle)}]
        set im [expr {$im + $amplitude * sin($angle)}]
    }
    if {[dict exists $setting offset]} {
        lassign [dict get $setting offset] a b
        set re [expr {$re + $a}]
        set im [expr {$im + $b}]
    }
    if {[dict exists $setting decay]} {
        lassign [dict get $setting decay] a b tau
        set factor [expr {exp(-($t - $start) / ($tau * 1e-9))}]
        set re [expr {$re + $a * $factor}]
        set im [expr {$im + $b * $factor}]
    }
    if {[dict exists $setting swap]} {
        lassign [list $im $re] re im
    }
    set supply_ma 2.5
    if {[dict exists $setting supply_ma]} {
        set supply_ma [dict get $setting supply_ma]
    }
    set current [expr {-$supply_ma * 1e-3 - 1e-3 * sin(2 * $::pi * 1.2e9 * $t)}]
    if {[dict exists $setting current_sign]} {
        set current [expr {-$current}]
    }
    return [list [expr {$re / 2}] [expr {$im / 2}] [expr {-$re / 2}] [expr {-$im / 2}] \
        {*}[bits [dict get $setting code]] $::vdd $current]
}

proc baseband_file {name schedule {step 1e-10}} {
    set total 0.0
    foreach setting $schedule {
        set total [expr {$total + [dict get $setting length]}]
    }
    set count [expr {int(round($total * 1e-9 / $step))}]
    return [wave_file $name $step $count $::base_columns [list baseband_row $schedule]]
}

proc setting {code amplitude phase {length 120} args} {
    return [dict create code $code length $length tones [list [list 10e6 $amplitude $phase]] {*}$args]
}

# Ideal quantised outputs: the law's amplitude and atan2(b, a) + 90 q, with a common offset.
proc quantised {codes amplitude offset {extra {}}} {
    set schedule {}
    foreach code $codes {
        lassign [lindex $::weights [expr {$code % 4}]] a b
        set phase [expr {atan2($b, $a) * 180 / $::pi + 90 * ($code / 4) + $offset}]
        if {[dict exists $extra $code]} {
            set phase [expr {$phase + [dict get $extra $code]}]
        }
        lappend schedule [setting $code [expr {$amplitude * hypot($a, $b) / 16}] $phase]
    }
    return $schedule
}

proc figure {figures name} {
    return [dict get $figures $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# RF port with a known impedance at the tone for each code: v(rf_in) and i(vrf), where the
# current into the port is -i(vrf). A setting may set lo to an LO frequency, which adds DC, the
# LO, and the products at 4 f_lo - f_rf, 4 f_lo and 4 f_lo + f_rf to both.
proc port_row {schedule frequency i t} {
    set start 0.0
    foreach setting $schedule {
        set end [expr {$start + [dict get $setting length] * 1e-9}]
        if {$t < $end - 1e-15} break
        set start $end
    }
    lassign [dict get $setting z] r x
    set size [expr {hypot($r, $x)}]
    set theta [expr {atan2($x, $r)}]
    set angle [expr {2 * $::pi * $frequency * $t + 0.3}]
    set voltage [expr {0.01 * cos($angle)}]
    set current [expr {0.01 / $size * cos($angle - $theta)}]
    if {[dict exists $setting lo]} {
        set f_lo [dict get $setting lo]
        set third [expr {2 * $::pi * (4 * $f_lo - $frequency) * $t}]
        set fourth [expr {8 * $::pi * $f_lo * $t}]
        set fifth [expr {2 * $::pi * (4 * $f_lo + $frequency) * $t}]
        set voltage [expr {$voltage + 0.002 + 0.003 * cos(2 * $::pi * $f_lo * $t) \
            + 0.0006 * sin($third) + 0.0016 * cos($fourth + 1.0) + 0.0005 * cos($fifth - 2.0)}]
        set current [expr {$current - 1e-5 + 4e-5 * sin(2 * $::pi * $f_lo * $t) \
            + 2e-5 * cos($third + 0.3) + 3e-5 * cos($fourth - 0.5) + 1e-5 * sin($fifth)}]
    }
    if {![dict exists $setting current_sign]} {
        set current [expr {-$current}]
    }
    return [list $voltage $current {*}[bits [dict get $setting code]] $::vdd]
}

proc port_file {name schedule frequency} {
    set step 1e-11
    set total 0.0
    foreach setting $schedule {
        set total [expr {$total + [dict get $setting length]}]
    }
    set count [expr {int(round($total * 1e-9 / $step))}]
    return [wave_file $name $step $count {v(rf_in) i(vrf) v(code_0) v(code_1) v(code_2) v(code_3) v(vdd)} \
        [list port_row $schedule $frequency]]
}

proc db20 {ratio} {
    return [expr {20 * log10($ratio)}]
}

proc edited_copy {source name line_numbers script} {
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach line_number $line_numbers {
        set line [lindex $lines $line_number]
        lset lines $line_number [apply [list line $script] $line]
    }
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Command line

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# Clears the scratch folder and ends the file, with a non-zero exit on a failed test.
proc finish_tests {} {
    set failed $::tcltest::numTests(Failed)
    file delete -force {*}[glob -nocomplain -directory $::scratch *]
    cleanupTests
    file delete -force $::scratch
    if {$failed > 0} {
        exit 1
    }
}
