# Known-answer tests of the measurement script: power-down and wake-up

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Power-down runs

# The bench's LO and time step, twenty samples an LO period, and its columns.
set f_lo 1.2e9
set pd_columns {v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(xcore.rf_bus) v(en) q_vvdd v(vdd)}

# A run of length_ns, 300 ns as the bench's. en follows the points of en, {ns fraction of the supply ...}, low until
# 75 ns and high 100 ps later by default. The supply takes early_ma for the first 20 ns, then
# the steps of off_ua {from_ns uA ...} until en crosses half the supply, then on_ma, all under
# 3 mA of ripple at the LO and 1 mA at its fourth harmonic. y carries a +10 MHz tone of off_mv
# while en is low and on_mv after, with a 5% image and a DC offset, and the outputs 2 mV of the
# LO's fourth harmonic. The gate bus sits at 0.9 V under 20 mV of the LO, 50 mV of its fourth
# harmonic, 10 mV of the RF tone at f_lo - 10 MHz and 3 mV of its image at f_lo + 10 MHz.
#
# extra adds to a node: settle {delta tau_ns from_ns}, delta before from_ns and
# delta exp(-(t - from) / tau) after it; ramp {volts_per_ns}; pulse {at_ns width_ns volts}.
proc pd_row {options i t} {
    set ns [expr {$t * 1e9}]
    set vdd $::vdd
    set omega [expr {2 * $::pi * $::f_lo}]

    # en, and its crossing of half the supply
    set en 0.0
    set crossed 0
    set previous ""
    foreach {at level} [dict get $options en] {
        if {$ns >= $at} {
            set en $level
        } elseif {$previous ne ""} {
            lassign $previous at0 level0
            set en [expr {$level0 + ($level - $level0) * ($ns - $at0) / ($at - $at0)}]
            break
        } else {
            break
        }
        set previous [list $at $level]
    }
    set high [expr {[dict get $options en_high] ne "" && $ns >= [dict get $options en_high]}]

    # supply charge
    set charge [expr {[dict get $options sign] * (-[pd_level_charge $options $ns] * 1e-9
        - [pd_spike_charge $options $t] - 3e-3 * (1 - cos($omega * $t)) / $omega
        - 1e-3 * (sin(4 * $omega * $t + 0.3) - sin(0.3)) / (4 * $omega))}]

    # baseband tone
    set amplitude [expr {($high ? [dict get $options on_mv] : [dict get $options off_mv]) * 1e-3}]
    set angle [expr {2 * $::pi * 10e6 * $t + 0.5}]
    set image [expr {-2 * $::pi * 10e6 * $t + 1.1}]
    set re [expr {0.002 + $amplitude * (cos($angle) + 0.05 * cos($image))}]
    set im [expr {-0.001 + $amplitude * (sin($angle) + 0.05 * sin($image))}]
    set ripple [expr {0.002 * sin(4 * $omega * $t + 1.0)}]
    set nodes [dict create \
        v(bb_ip) [expr {$re / 2 + $ripple}] v(bb_qp) [expr {$im / 2 + $ripple}] \
        v(bb_in) [expr {-$re / 2 + $ripple}] v(bb_qn) [expr {-$im / 2 + $ripple}] \
        v(xcore.rf_bus) [expr {0.9 + 0.02 * sin($omega * $t) + 0.05 * cos(4 * $omega * $t + 0.5)
            + 0.01 * sin(2 * $::pi * ($::f_lo - 10e6) * $t) + 0.003 * cos(2 * $::pi * ($::f_lo + 10e6) * $t)}]]

    # settles, ramps and pulses
    foreach {node kind values} [dict get $options extra] {
        switch -- $kind {
            settle {
                lassign $values delta tau from
                set change [expr {$ns < $from ? $delta : $delta * exp(-($ns - $from) / $tau)}]
            }
            ramp {
                set change [expr {$values * $ns}]
            }
            pulse {
                lassign $values at width volts
                set change [expr {$ns >= $at && $ns < $at + $width ? $volts : 0.0}]
            }
        }
        dict set nodes $node [expr {[dict get $nodes $node] + $change}]
    }
    return [list {*}[lmap name {v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(xcore.rf_bus)} {dict get $nodes $name}] \
        [expr {$en * $vdd}] $charge $vdd]
}

# The supply charge as the deck's q_vvdd holds it, the exact integral of the current: its
# levels (A, with ns as time) up to ns, and narrow spikes, spike {mA width_ps}, centred on every
# LO edge from t = 0. Each spike covers one sample of the twenty in an LO period, so a mean of
# current samples would read its amplitude over 20 where the charge gives amplitude times width
# over the period.
proc pd_level_charge {options ns} {
    set steps [list 0 [expr {[dict get $options early_ma] * 1e-3}]]
    foreach {from ua} [dict get $options off_ua] {
        lappend steps [expr {max($from, 20.0)}] [expr {$ua * 1e-6}]
    }
    if {[dict get $options en_high] ne ""} {
        lappend steps [dict get $options en_high] [expr {[dict get $options on_ma] * 1e-3}]
    }
    set total 0.0
    foreach {from level} $steps {to next} [lrange $steps 2 end] {
        if {$to eq "" || $to > $ns} {
            set to $ns
        }
        if {$to > $from} {
            set total [expr {$total + $level * ($to - $from)}]
        }
    }
    return $total
}

proc pd_spike_charge {options t} {
    lassign [dict get $options spike] amplitude width
    if {$amplitude eq ""} {
        return 0.0
    }
    set amplitude [expr {$amplitude * 1e-3}]
    set width [expr {$width * 1e-12}]
    set period [expr {1.0 / $::f_lo}]
    set covered [expr {min($t, $width / 2)}]
    set last [expr {int(floor(($t + $width / 2) / $period))}]
    if {$last >= 1} {
        set covered [expr {$covered + ($last - 1) * $width
            + min(max($t - ($last * $period - $width / 2), 0.0), $width)}]
    }
    return [expr {$amplitude * $covered}]
}

proc pd_file {name args} {
    set options [dict merge {length_ns 300 en {0 0 75 0 75.1 1} early_ma 5 off_ua {20 40} on_ma 12
        off_mv 0.44 on_mv 44 extra {} sign 1 spike {}} $args]

    # the tone and current switch where en crosses half the supply going up
    set high ""
    foreach {at level} [dict get $options en] {
        if {$level >= 0.5} {
            if {[info exists at0] && $level0 < 0.5} {
                set high [expr {$at0 + (0.5 - $level0) / ($level - $level0) * ($at - $at0)}]
            } else {
                set high $at
            }
            break
        }
        lassign [list $at $level] at0 level0
    }
    dict set options en_high $high
    set step [expr {1.0 / (20 * $::f_lo)}]
    set count [expr {int(round([dict get $options length_ns] * 1e-9 / $step)) + 1}]
    return [wave_file $name $step $count $::pd_columns [list pd_row $options]]
}

proc powerdown {path args} {
    temra::measure::powerdown $path --f_lo $::f_lo {*}$args
}

proc wakes {figures} {
    lmap name {wake_ns wake_rf_bus_ns wake_bb_ip_ns wake_bb_qp_ns wake_bb_in_ns wake_bb_qn_ns} {
        format %.2f [figure $figures $name]
    }
}

# Off current and isolation

test pd-1 {40 uA while en is low under 3 mA of LO ripple, after 5 mA for the first 20 ns} -body {
    set figures [powerdown [pd_file pd_plain.txt]]
    list [near [figure $figures off_current_ua] 40.0 1e-3] [near [figure $figures on_current_ma] 12.0 1e-6]
} -result {ok ok}

# 80 uA from 20 to 50 ns and 40 uA after, so the window from 25 to 75 ns holds half of each, and
# the one from 50 to 100 ns only the second.
test pd-2 {the off window is the 50 ns before en rises, wherever en rises} -body {
    set early [powerdown [pd_file pd_steps_75.txt off_ua {20 80 50 40}]]
    set late [powerdown [pd_file pd_steps_100.txt off_ua {20 80 50 40} en {0 0 100 0 100.1 1}]]
    list [near [figure $early off_current_ua] 60.0 1e-3] [near [figure $late off_current_ua] 40.0 1e-3]
} -result {ok ok}

test pd-3 {a sign error in the supply current is refused} -body {
    powerdown [pd_file pd_sign.txt sign -1]
} -returnCodes error -match glob -result {*pd_sign.txt: the supply takes in 12 mA with en high, so q_vvdd has the wrong sign*}

# 10 mA for 10 ps at every LO edge adds 120 uA to the mean, where a mean of the samples, one in
# twenty of which falls on a spike, would add 500 uA.
test pd-25 {spikes at the LO edges count by their charge, not by the samples that fall on them} -body {
    set figures [powerdown [pd_file pd_spikes.txt spike {10 10}]]
    list [near [figure $figures off_current_ua] [expr {40.0 + 10e3 * 10e-12 * 1.2e9}] 1e-3] \
        [near [figure $figures on_current_ma] [expr {12.0 + 10 * 10e-12 * 1.2e9}] 1e-4]
} -result {ok ok}

test pd-4 {an off term 100 times under the on term reads -40.00 dB, and twice as large -33.98 dB} -body {
    set one [powerdown [file join [temporaryDirectory] pd_plain.txt]]
    set two [powerdown [pd_file pd_leak.txt off_mv 0.88]]
    list [near [figure $one off_isolation_db] -40.0 0.01] [near [figure $two off_isolation_db] -33.979 0.01]
} -result {ok ok}

test pd-5 {a tone over 40 dB under the input with en high leaves the isolation without a reference} -body {
    list [catch {powerdown [pd_file pd_no_tone.txt on_mv 0.0]} message] $message \
        [catch {powerdown [pd_file pd_weak_tone.txt on_mv 0.09]}] \
        [catch {powerdown [file join [temporaryDirectory] pd_weak_tone.txt] --v_inc 0.005}]
} -match glob -result {1 {*the +10 MHz term with en high is * mV, over 40 dB under the input tone, so the tone is missing} 1 0}

# Wake-up

test pd-6 {steady tones on every node, 22 mV on the outputs and the LO and RF on the gate bus, read zero} -body {
    wakes [powerdown [pd_file pd_steady.txt off_mv 44]]
} -result {0.00 0.00 0.00 0.00 0.00 0.00}

test pd-7 {a settle of tau 20 ns from 0.1 V under the 22 mV tone reads tau ln 10} -body {
    set figures [powerdown [pd_file pd_slow.txt off_mv 44 extra {v(bb_ip) settle {0.1 20 75.05}}]]
    list [near [figure $figures wake_ns] [expr {20 * log(10)}] 0.3] [near [figure $figures wake_bb_ip_ns] [expr {20 * log(10)}] 0.3] \
        [figure $figures wake_bb_qp_ns]
} -result {ok ok 0.0}

test pd-8 {the gate bus from 1.7 V to 0.9 V with tau 5 ns under the LO and the RF tone reads 5 ln 80} -body {
    set figures [powerdown [pd_file pd_gate.txt off_mv 44 extra {v(xcore.rf_bus) settle {0.8 5 75.05}}]]
    list [near [figure $figures wake_ns] [expr {5 * log(80)}] 0.2] [figure $figures wake_bb_ip_ns]
} -result {ok 0.0}

test pd-9 {the later node sets the figure, the gate bus first} -body {
    set extra {v(xcore.rf_bus) settle {0.8 5 75.05} v(bb_qn) settle {0.1 15 75.05}}
    set path [pd_file pd_two_a.txt off_mv 44 extra $extra]
    set first [powerdown $path --nodes {v(xcore.rf_bus) v(bb_qn)}]
    set last [powerdown $path --nodes {v(bb_qn) v(xcore.rf_bus)}]
    list [near [figure $first wake_ns] [expr {15 * log(10)}] 0.3] [near [figure $last wake_ns] [expr {15 * log(10)}] 0.3]
} -result {ok ok}

test pd-10 {the later node sets the figure, the gate bus last} -body {
    set extra {v(xcore.rf_bus) settle {0.8 8 75.05} v(bb_qn) settle {0.1 10 75.05}}
    set path [pd_file pd_two_b.txt off_mv 44 extra $extra]
    set first [powerdown $path --nodes {v(xcore.rf_bus) v(bb_qn)}]
    set last [powerdown $path --nodes {v(bb_qn) v(xcore.rf_bus)}]
    list [near [figure $first wake_ns] [expr {8 * log(80)}] 0.3] [near [figure $last wake_ns] [expr {8 * log(80)}] 0.3] \
        [near [figure $first wake_bb_qn_ns] [expr {10 * log(10)}] 0.3]
} -result {ok ok ok}

test pd-11 {wake-up counts from en's 50% crossing, here 5 ns into a 10 ns rise} -body {
    set path [pd_file pd_slow_en.txt off_mv 44 en {0 0 75 0 85 1} extra {v(bb_ip) settle {0.1 20 80}}]
    set figures [powerdown $path]
    list [near [figure $figures wake_ns] [expr {20 * log(10)}] 0.3] [near [figure $figures off_current_ua] 40.0 1e-3]
} -result {ok ok}

# With en rising at 75 ns and the run ending at 300 ns, a gate bus that falls 0.8 V with tau
# 22 ns reads 22 ln 80 = 96.4 ns. With tau 26 ns (114 ns) it still moves by 3 mV between the
# last two windows, so it fails as not settled within the run instead of reading short.
test pd-12 {a settle near the limit reads, and a longer one fails} -body {
    set figures [powerdown [pd_file pd_long.txt off_mv 44 extra {v(xcore.rf_bus) settle {0.8 22 75.05}}]]
    list [near [figure $figures wake_ns] [expr {22 * log(80)}] 0.3] \
        [catch {powerdown [pd_file pd_longer.txt off_mv 44 extra {v(xcore.rf_bus) settle {0.8 26 75.05}}]} message] \
        [string match {*v(xcore.rf_bus) moves by -3.* mV between the last two 50 ns windows*} $message]
} -result {ok 1 1}

# A node that has not settled within the run fails rather than read short.

test pd-13 {a node that drifts through the run is refused} -body {
    powerdown [pd_file pd_ramp.txt off_mv 44 extra {v(bb_in) ramp 1e-4}]
} -returnCodes error -match glob -result {*pd_ramp.txt: v(bb_in) moves by +5.00 mV between the last two 50 ns windows, so it has not settled within the run}

test pd-14 {a settle of tau 200 ns is refused} -body {
    powerdown [pd_file pd_tau_200.txt off_mv 44 extra {v(xcore.rf_bus) settle {0.1 200 75.05}}]
} -returnCodes error -match glob -result {*v(xcore.rf_bus) moves by -* mV between the last two 50 ns windows, so it has not settled within the run}

test pd-15 {a node 50 mV off for 1 ns inside the last 50 ns is refused} -body {
    powerdown [pd_file pd_pulse.txt off_mv 44 extra {v(bb_qp) pulse {280 1 0.05}}]
} -returnCodes error -match glob -result {*v(bb_qp) is * mV from its final waveform at 28?.* ns, inside the last 50 ns, so it has not settled within the run}

test pd-16 {a run that ends 75 ns after en rises is too short for two windows} -body {
    powerdown [pd_file pd_short.txt length_ns 150]
} -returnCodes error -match glob -result {*the run ends too soon after en rises for two 50 ns windows*}

test pd-17 {a run that ends 25 ns after en rises has no on window} -body {
    powerdown [pd_file pd_shorter.txt length_ns 100]
} -returnCodes error -match glob -result {*the run ends 24.950 ns after en rises, less than a 50 ns window}

# en

test pd-18 {en that rises before 75 ns leaves no room for settling and the off window} -body {
    powerdown [pd_file pd_en_early.txt en {0 0 60 0 60.1 1}]
} -returnCodes error -match glob -result {*en starts to rise at 60.000 ns, before the 75 ns of settling and window}

test pd-19 {en high from the start, never high, or rising twice is refused} -body {
    lmap {name en} {pd_en_high.txt {0 1} pd_en_low.txt {0 0} pd_en_twice.txt {0 0 75 0 75.1 1 150 1 150.1 0 160 0 160.1 1}} {
        catch {powerdown [pd_file $name en $en]} message
        regsub {^.*\.txt: } $message {}
    }
} -result {{en is 1.8 V at the start of the run, not low} {en is 0 V at the end of the run, not high} {en must rise once and stay high, but it rises 2 times and falls 1 times}}

# Bad input

test pd-20 {a missing column is refused} -body {
    set path [wave_file pd_no_en.txt [expr {1.0 / (20 * $f_lo)}] 6001 {v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn) v(xcore.rf_bus) q_vvdd v(vdd)} \
        {apply {{i t} {list 0 0 0 0 0.9 [expr {-1e-3 * $t}] 1.8}}}]
    powerdown $path
} -returnCodes error -match glob -result {*pd_no_en.txt: missing column v(en)}

test pd-21 {a garbled number is refused with its line} -body {
    powerdown [edited_copy [file join [temporaryDirectory] pd_plain.txt] pd_garbled.txt 3000 {lreplace $line 5 5 0.9.1}]
} -returnCodes error -match glob -result {*line 3001: garbled number '0.9.1' in column v(xcore.rf_bus)}

test pd-22 {an LO whose period is not a whole number of samples is refused} -body {
    powerdown [file join [temporaryDirectory] pd_plain.txt] --f_lo 1.1e9
} -returnCodes error -match glob -result {*one LO period is 21.8182 samples, not a whole number}

test pd-23 {the LO frequency is required} -body {
    temra::measure::powerdown [file join [temporaryDirectory] pd_plain.txt]
} -returnCodes error -result {option --f_lo is required}

# Command line

test pd-24 {powerdown prints the three figures, the on current and each node} -body {
    lassign [run powerdown [file join [temporaryDirectory] pd_slow.txt] --f_lo 1.2e9] code output
    list $code [lmap line [split $output \n] {regsub { = .*} $line {}}]
} -result {0 {off_current_ua off_isolation_db wake_ns on_current_ma wake_rf_bus_ns wake_bb_ip_ns wake_bb_in_ns wake_bb_qp_ns wake_bb_qn_ns}}

finish_tests
