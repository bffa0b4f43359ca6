# Temra measurement: baseband bandwidth

# One pole from the response at 10 and 40 MHz, in MHz.
proc temra::measure::pole_mhz {h10 h40} {
    foreach value [list $h10 $h40] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            fail "a response of '$value' is not a positive number"
        }
    }
    set r [expr {($h10 / $h40) ** 2}]
    if {$r <= 1} {
        fail "the response does not fall from 10 to 40 MHz (H10/H40 = [format %.6g [expr {sqrt($r)}]])"
    }
    if {$r >= 16} {
        fail "the response falls faster than one pole from 10 to 40 MHz\
            (H10/H40 = [format %.6g [expr {sqrt($r)}]])"
    }
    return [expr {sqrt((1600.0 - 100.0 * $r) / ($r - 1.0))}]
}

# Bandwidth of each code in the run, from the +10 and +40 MHz terms of y. The run must apply
# exactly the listed codes. bw_mhz is the one farthest from 40 MHz.
proc temra::measure::bandwidth {file args} {
    variable v_inc
    variable tone
    variable second_tone
    variable window
    variable bandwidth_settling
    set option [options $args [dict create v_inc $v_inc vdd {} codes 0] {v_inc vdd}]
    set codes [code_list [dict get $option codes]]
    set wave [read_wave $file [bb_names]]
    set segments [by_code [segments $wave [dict get $option vdd]]]
    set applied [lmap segment $segments {dict get $segment code}]
    if {$applied ne $codes} {
        fail "$file: the run applies codes [join $applied {, }], not [join $codes {, }]"
    }

    set frequencies [list 0.0 $tone -$tone $second_tone -$second_tone]
    set reference [dict get $option v_inc]
    set bandwidths {}
    set levels {}
    foreach segment $segments {
        set code [dict get $segment code]
        lassign [window $wave $segment $window $bandwidth_settling] first count
        set terms [baseband_terms $wave $frequencies $first $count]
        set h10 [magnitude [term $terms $frequencies $tone]]
        set h40 [magnitude [term $terms $frequencies $second_tone]]
        dict set bandwidths bw_code${code}_mhz [pole_mhz $h10 $h40]
        dict set levels h10_db_$code [db [expr {$h10 / $reference}] "the +10 MHz term at code $code"]
        dict set levels h40_db_$code [db [expr {$h40 / $reference}] "the +40 MHz term at code $code"]
    }
    set farthest [farthest_from [dict values $bandwidths] 40.0]
    return [dict merge [dict create bw_mhz $farthest] $bandwidths $levels]
}
