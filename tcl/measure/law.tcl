# Temra measurement: gain law, phase error and image rejection

proc temra::measure::ideal_law_db {code} {
    variable steps
    lassign [lindex $steps [expr {$code % 4}]] a b
    return [expr {20.0 * log10(hypot($a, $b) / 16.0)}]
}

# Gain, law deviation, phase error and image rejection of each code from its +10 MHz term, the
# worst of each first, and mute_db where the table carries v(mute).
proc temra::measure::law {file args} {
    variable v_inc
    variable window
    variable settling
    set option [options $args [dict create v_inc $v_inc vdd {}] {v_inc vdd}]
    set wave [read_wave $file [bb_names]]
    set segments [segments $wave [dict get $option vdd]]
    find_code $wave $segments 0
    set terms {}
    set rejections {}
    foreach segment [by_code $segments] {
        set code [dict get $segment code]
        lassign [window $wave $segment $window $settling] first count
        lassign [tone_terms $wave $first $count] wanted image
        dict set terms $code $wanted
        dict set rejections image_rejection_db_$code \
            [image_rejection_db $wanted $image "the +10 MHz term at code $code"]
    }
    set figures [law_figures $terms [dict get $option v_inc]]

    # image rejection after the law's own figures, the worst code first
    set result [dict filter $figures key law_pp_db phase_rms_deg codes_in_step]
    dict set result image_rejection_db [worst_of [dict values $rejections] min]

    # mute, where the table carries it
    if {[has_column $wave v(mute)]} {
        set segment [mute_segment $wave [dict get $option vdd]]
        lassign [window $wave $segment $window $settling] first count
        dict set result mute_db [mute_db [tone_term $wave $first $count] [dict get $terms 0]]
    }
    return [dict merge $result $figures $rejections]
}

# Mute depth: the +10 MHz term with mute high over code 0's, both from the fit with DC and the
# image, in dB.
proc temra::measure::mute_db {muted reference} {
    if {!([magnitude $reference] > 0)} {
        fail "the +10 MHz term at code 0 is zero, so the mute depth has no reference"
    }
    return [db [expr {[magnitude $muted] / [magnitude $reference]}] "the +10 MHz term with mute high"]
}

# Law deviation and phase error from the +10 MHz term of each code, a dict of code to {re im}.
proc temra::measure::law_figures {terms v_inc} {
    if {![dict exists $terms 0]} {
        fail "no term at code 0"
    }
    set codes [lsort -integer [dict keys $terms]]
    foreach code $codes {
        set y [dict get $terms $code]
        set gain($code) [db [expr {[magnitude $y] / $v_inc}] "the +10 MHz term at code $code"]
        set phase($code) [angle_deg $y]
    }

    set deviations {}
    set sum 0.0
    foreach code $codes {
        set deviation($code) [expr {$gain($code) - [ideal_law_db $code]}]
        lappend deviations $deviation($code)
        set error($code) [wrap_deg [expr {$phase($code) - $phase(0) - 22.5 * $code}]]
        set sum [expr {$sum + $error($code)}]
    }
    set mean [expr {$sum / [llength $codes]}]
    set squares 0.0
    set in_step 0
    foreach code $codes {
        set error($code) [expr {$error($code) - $mean}]
        set squares [expr {$squares + $error($code) ** 2}]
        if {abs($error($code)) <= 11.25} {
            incr in_step
        }
    }
    set result [dict create \
        law_pp_db [expr {[tcl::mathfunc::max {*}$deviations] - [tcl::mathfunc::min {*}$deviations]}] \
        phase_rms_deg [expr {sqrt($squares / [llength $codes])}] \
        codes_in_step $in_step]
    foreach code $codes {
        dict set result gain_db_$code $gain($code)
        dict set result law_db_$code $deviation($code)
        dict set result phase_err_deg_$code $error($code)
    }
    return $result
}
