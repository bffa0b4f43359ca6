# Temra measurement: input match

# S11 terms: DC, the tone, the LO, and the mixer's three strongest products at the port. These
# are the signal on the LO's third and fifth harmonics (3 f_lo + f_off, 5 f_lo - f_off) and the
# kick of the switching at 4 f_lo, at 1.5 GHz and slow_cold 6%, 5% and 16% of the tone's
# voltage. The four phases cancel the LO's second and third harmonics to under 1e-6 of it.
proc temra::measure::s11_frequencies {f_rf f_lo} {
    set offset [expr {$f_lo - $f_rf}]
    set frequencies [list 0.0]
    foreach frequency [list $f_rf $f_lo [expr {3 * $f_lo + $offset}] [expr {4 * $f_lo}] \
            [expr {5 * $f_lo - $offset}]] {
        lappend frequencies $frequency [expr {-$frequency}]
    }
    return $frequencies
}

# Voltage and current into the port at the RF tone over a window, as {{re im} {re im}}.
proc temra::measure::port_terms {wave first count frequencies f_rf} {
    set last [expr {$first + $count - 1}]
    set voltage [lrange [column $wave v(rf_in)] $first $last]
    set current [lmap i [lrange [column $wave i(vrf)] $first $last] {expr {-$i}}]
    if {[llength $frequencies] == 1} {
        return [list [fourier $wave $f_rf $first $voltage] [fourier $wave $f_rf $first $current]]
    }
    set v [term [least_squares $wave $frequencies $first $voltage] $frequencies $f_rf]
    set i [term [least_squares $wave $frequencies $first $current] $frequencies $f_rf]
    return [list $v $i]
}

# S11 of each code from the port's voltage and current at the RF tone. s11_db is the worst code,
# and s11_mute_db, where the table carries v(mute), is the mute window's own.
proc temra::measure::s11 {file args} {
    variable s11_window
    variable s11_settling
    variable s11_offset
    variable reference_ohm
    variable code_columns
    set option [options $args [dict create f_rf {} f_off $s11_offset vdd {}] {f_rf f_off vdd} {f_rf}]
    set f_rf [dict get $option f_rf]
    set frequencies [s11_frequencies $f_rf [expr {$f_rf + [dict get $option f_off]}]]
    set wave [read_wave $file [concat v(rf_in) i(vrf) $code_columns ?v(vdd) ?v(mute)]]
    set segments [segments $wave [dict get $option vdd]]

    set values {}
    foreach segment [by_code $segments] {
        set code [dict get $segment code]
        lassign [window $wave $segment $s11_window $s11_settling] first count
        lassign [port_terms $wave $first $count $frequencies $f_rf] voltage current
        dict set values $code [reflection_db $voltage $current $reference_ohm "code $code in $file"]
    }
    set result [dict create s11_db [worst_of [dict values $values] max]]

    # mute, apart from the codes' worst
    if {[has_column $wave v(mute)]} {
        set segment [mute_segment $wave [dict get $option vdd]]
        lassign [window $wave $segment $s11_window $s11_settling] first count
        lassign [port_terms $wave $first $count $frequencies $f_rf] voltage current
        dict set result s11_mute_db [reflection_db $voltage $current $reference_ohm "mute in $file"]
    }
    dict for {code value} $values {
        dict set result s11_db_$code $value
    }
    return $result
}

# 20 log10 abs((Z - R) / (Z + R)) for Z = V / I, with V and I as {re im}.
proc temra::measure::reflection_db {voltage current reference where} {
    lassign $voltage vr vi
    lassign $current ir ii
    set denominator [expr {$ir * $ir + $ii * $ii}]
    if {$denominator == 0} {
        fail "no current into the port at the RF tone ($where)"
    }
    set zr [expr {($vr * $ir + $vi * $ii) / $denominator}]
    set zi [expr {($vi * $ir - $vr * $ii) / $denominator}]
    set gamma [expr {hypot($zr - $reference, $zi) / hypot($zr + $reference, $zi)}]

    # floor at -240 dB so that an exact match still prints a number
    return [expr {20.0 * log10(max($gamma, 1e-12))}]
}
