# Temra measurement: noise figure

# Noise figure estimate for a source at 290 K, RF part and baseband part.
#
# The RF part is the .noise run with the LO held in phase 0: the element's input-referred
# noise over a lone 50 ohm resistor's own, at each frequency of the table. The deck keeps the
# source and that reference at 290 K while the circuit sits at the corner's temperature, and
# the reference must read 4kT times 50 ohm at 290 K, or else the deck's temperature setting
# has stopped working.
#
# The baseband part comes from a transient of the same deck at code 0 with the LO running. Its
# +10 MHz term gives the conversion gain G, and a quadrature probe current of i_probe a node at
# +f_probe gives the wanted-mode admittance g + jb of the baseband nodes. Every part of g
# (R_BB, the switches and the array's own output) is counted as thermal noise at the node, so
# y holds 2 * 4kT Re(Z) at +10 MHz, where Z = 1 / (g + jb * 10 MHz / f_probe) and T is the
# circuit's temperature (the temp option, in C). Referred to the source through G^2 / 2, and
# over the source's 4kT0 * 50 ohm, that is 4 Re(Z) / (50 G^2) * T / T0.
proc temra::measure::noise {file args} {
    variable v_inc
    variable tone
    variable window
    variable settling
    variable reference_ohm
    variable bb_columns
    variable boltzmann
    variable noise_kelvin
    variable reference_tolerance
    set option [options $args \
        [dict create source {} baseband {} i_probe {} f_probe {} v_inc $v_inc temp {}] \
        {i_probe f_probe v_inc} {source baseband i_probe f_probe temp}]
    set circuit_kelvin [kelvin [dict get $option temp]]

    # RF part
    set element [read_table $file frequency {element}]
    set source [read_table [dict get $option source] frequency {source}]
    set frequencies [dict get $element scale]
    if {$frequencies ne [dict get $source scale]} {
        fail "$file and [dict get $option source] hold different frequencies"
    }
    set expected [expr {sqrt(4.0 * $boltzmann * $noise_kelvin * $reference_ohm)}]
    set rf_factor ""
    foreach f $frequencies total [dict get $element columns element] own [dict get $source columns source] {
        if {!($own > 0) || !($total > 0)} {
            fail "$file: a noise density of zero at [format %.6g $f] Hz"
        }
        if {abs($own / $expected - 1.0) > $reference_tolerance} {
            set seen [expr {$own ** 2 / (4.0 * $boltzmann * $reference_ohm)}]
            fail "[dict get $option source]: the reference reads [format %.5g $own] V/sqrt(Hz) at\
                [format %.6g $f] Hz, which is a 50 ohm resistor at [format %.2f $seen] K, not at\
                [format %.0f $noise_kelvin] K ([format %.5g $expected] V/sqrt(Hz))"
        }
        set factor [expr {($total / $own) ** 2}]
        if {$rf_factor eq "" || $factor > $rf_factor} {
            set rf_factor $factor
        }
    }

    # baseband part
    set wave [read_wave [dict get $option baseband] $bb_columns]
    lassign [window $wave [whole_run $wave] $window $settling] first count
    set f_probe [dict get $option f_probe]
    set probe_frequencies [list 0.0 $tone -$tone $f_probe -$f_probe]
    set terms [baseband_terms $wave $probe_frequencies $first $count]
    set signal [side_term $wave $terms $probe_frequencies $tone "signal"]
    set probe [side_term $wave $terms $probe_frequencies $f_probe "probe"]
    set gain [expr {[magnitude $signal] / [dict get $option v_inc]}]

    # admittance from Z = y / (2 i_probe)
    lassign $probe y_re y_im
    set scale [expr {2.0 * [dict get $option i_probe]}]
    set size [expr {$y_re ** 2 + $y_im ** 2}]
    set conductance [expr {$scale * $y_re / $size}]
    set susceptance [expr {-$scale * $y_im / $size}]
    if {$conductance <= 0} {
        fail "[dict get $wave file]: the probe sees a conductance of [format %.4g $conductance] S,\
            so its sign or phase is wrong"
    }
    set susceptance [expr {$susceptance * $tone / $f_probe}]
    set resistance [expr {$conductance / ($conductance ** 2 + $susceptance ** 2)}]
    set bb_factor [expr {4.0 * $resistance / ($reference_ohm * $gain ** 2)
        * $circuit_kelvin / $noise_kelvin}]

    return [dict create \
        nf_db [expr {10.0 * log10($rf_factor + $bb_factor)}] \
        nf_rf_db [expr {10.0 * log10($rf_factor)}] \
        nf_bb_db [expr {10.0 * log10($bb_factor)}] \
        gain_db [expr {20.0 * log10($gain)}] \
        bb_ohm $resistance]
}

# A temperature in C, as signoff gives it, in kelvin.
proc temra::measure::kelvin {celsius} {
    if {![string is double -strict $celsius] || [catch {expr {double($celsius)}} value]
            || !($value > -273.15) || $value > 1000} {
        fail "option --temp must be the circuit's temperature in C, not '$celsius'"
    }
    return [expr {$value + 273.15}]
}

# The term at +frequency, which must outweigh its image at -frequency, or else I and Q are
# swapped or the tone is missing.
proc temra::measure::side_term {wave terms frequencies frequency what} {
    set wanted [term $terms $frequencies $frequency]
    set image [term $terms $frequencies -$frequency]
    if {!([magnitude $wanted] > 10.0 * [magnitude $image])} {
        fail "[dict get $wave file]: the $what term at [format %.6g $frequency] Hz is\
            [format %.3g [magnitude $wanted]] V against [format %.3g [magnitude $image]] V at its\
            image, so I and Q are swapped or the $what is missing"
    }
    return $wanted
}
