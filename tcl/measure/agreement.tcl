# Temra measurement: least-squares windows against Fourier windows

# The least-squares window against the Fourier window of whole periods, on one waveform of a
# bench run with its longer earlier settings (130 ns a code, or 70 ns for S11). The Fourier
# term takes the last 100 ns (40 ns) of each code, as those benches did. The least-squares
# window is placed as a short run would have it, settling after the code step. Kind law also
# reads conv files, and bandwidth reads code 0 only.
proc temra::measure::agreement {file args} {
    variable v_inc
    variable tone
    variable second_tone
    variable window
    variable settling
    variable bandwidth_settling
    variable s11_window
    variable s11_settling
    variable s11_offset
    variable fourier_window
    variable s11_fourier_window
    variable reference_ohm
    variable code_columns
    set option [options $args \
        [dict create kind {} settling {} f_rf {} f_off $s11_offset v_inc $v_inc vdd {}] \
        {settling f_rf f_off v_inc vdd} {kind}]
    set kind [dict get $option kind]
    if {$kind ni {law s11 bandwidth}} {
        fail "option --kind must be law, s11 or bandwidth, not '$kind'"
    }
    if {$kind eq "s11"} {
        if {[dict get $option f_rf] eq ""} {
            fail "option --f_rf is required with --kind s11"
        }
        set long $s11_fourier_window
        set short $s11_window
        set lead $s11_settling
    } else {
        set long $fourier_window
        set short $window
        set lead [expr {$kind eq "bandwidth" ? $bandwidth_settling : $settling}]
    }
    if {[dict get $option settling] ne ""} {
        set lead [dict get $option settling]
    }

    if {$kind eq "s11"} {
        set wave [read_wave $file [concat v(rf_in) i(vrf) $code_columns ?v(vdd)]]
    } else {
        set wave [read_wave $file [concat [bb_names] ?i(vvdd)]]
    }
    set segments [by_code [segments $wave [dict get $option vdd]]]
    set result [dict create]
    switch -- $kind {
        law {
            foreach segment $segments {
                set code [dict get $segment code]
                lassign [window $wave $segment $long 0.0] first count
                dict set fourier $code [baseband $wave $tone $first $count]
                lassign [window_after $wave $segment $lead $short] first count
                dict set fitted $code [tone_term $wave $first $count]
            }
            set gains {}
            set phases {}
            foreach code [dict keys $fourier] {
                set a [dict get $fourier $code]
                set b [dict get $fitted $code]
                set gain [expr {20.0 * log10([magnitude $b] / [magnitude $a])}]
                set phase [wrap_deg [expr {[angle_deg $b] - [angle_deg $a]}]]
                dict set result gain_diff_db_$code $gain
                dict set result phase_diff_deg_$code $phase
                lappend gains $gain
                lappend phases $phase
            }
            set v [dict get $option v_inc]
            set old [law_figures $fourier $v]
            set new [law_figures $fitted $v]
            set result [dict merge [dict create \
                worst_gain_diff_db [farthest_from $gains 0.0] \
                worst_phase_diff_deg [farthest_from $phases 0.0] \
                law_pp_db_fourier [dict get $old law_pp_db] \
                law_pp_db_lsq [dict get $new law_pp_db] \
                phase_rms_deg_fourier [dict get $old phase_rms_deg] \
                phase_rms_deg_lsq [dict get $new phase_rms_deg]] $result]
            if {[has_column $wave i(vvdd)] && [has_column $wave v(vdd)]} {
                set segment [lindex $segments 0]
                lassign [window $wave $segment $long 0.0] first count
                dict set result power_mw_fourier [expr {[mean_power $wave $first $count] * 1e3}]
                lassign [window_after $wave $segment $lead $short] first count
                dict set result power_mw_lsq [expr {[mean_power $wave $first $count] * 1e3}]
            }
        }
        s11 {
            set f_rf [dict get $option f_rf]
            set frequencies [s11_frequencies $f_rf [expr {$f_rf + [dict get $option f_off]}]]
            set differences {}
            set old {}
            set new {}
            foreach segment $segments {
                set code [dict get $segment code]
                set where "code $code in $file"
                lassign [window $wave $segment $long 0.0] first count
                set a [reflection_db {*}[port_terms $wave $first $count [list $f_rf] $f_rf] $reference_ohm $where]
                lassign [window_after $wave $segment $lead $short] first count
                set b [reflection_db {*}[port_terms $wave $first $count $frequencies $f_rf] $reference_ohm $where]
                dict set result s11_diff_db_$code [expr {$b - $a}]
                lappend differences [expr {$b - $a}]
                lappend old $a
                lappend new $b
            }
            set result [dict merge [dict create \
                worst_s11_diff_db [farthest_from $differences 0.0] \
                s11_db_fourier [worst_of $old max] \
                s11_db_lsq [worst_of $new max]] $result]
        }
        bandwidth {
            set segment [find_code $wave $segments 0]
            set frequencies [list 0.0 $tone -$tone $second_tone -$second_tone]
            lassign [window $wave $segment $long 0.0] first count
            set a10 [magnitude [baseband $wave $tone $first $count]]
            set a40 [magnitude [baseband $wave $second_tone $first $count]]
            lassign [window_after $wave $segment $lead $short] first count
            set terms [baseband_terms $wave $frequencies $first $count]
            set b10 [magnitude [term $terms $frequencies $tone]]
            set b40 [magnitude [term $terms $frequencies $second_tone]]
            set result [dict create \
                bw_mhz_fourier [pole_mhz $a10 $a40] \
                bw_mhz_lsq [pole_mhz $b10 $b40] \
                h10_diff_db [expr {20.0 * log10($b10 / $a10)}] \
                h40_diff_db [expr {20.0 * log10($b40 / $a40)}]]
        }
    }
    return $result
}
