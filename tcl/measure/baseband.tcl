# Temra measurement: the baseband signal and its terms

proc temra::measure::bb_names {} {
    variable bb_columns
    variable code_columns
    return [concat $bb_columns $code_columns ?v(vdd) ?v(mute)]
}

# The complex baseband signal y = (ip - in) + j (qp - qn) over a window, as {re im}.
proc temra::measure::baseband_signal {wave first count} {
    variable bb_columns
    set last [expr {$first + $count - 1}]
    foreach name $bb_columns {
        lappend slices [lrange [column $wave $name] $first $last]
    }
    lassign $slices ip in qp qn
    set re [lmap a $ip b $in {expr {$a - $b}}]
    set im [lmap a $qp b $qn {expr {$a - $b}}]
    return [list $re $im]
}

# Fourier term of y at frequency over a window of whole periods.
proc temra::measure::baseband {wave frequency first count} {
    lassign [baseband_signal $wave $first $count] re im
    return [fourier $wave $frequency $first $re $im]
}

# Least-squares terms of y at the given frequencies.
proc temra::measure::baseband_terms {wave frequencies first count} {
    lassign [baseband_signal $wave $first $count] re im
    return [least_squares $wave $frequencies $first $re $im]
}

# The +10 MHz term of y from a fit with DC and the image, which would otherwise leak into a
# window of half a tone period. The outputs carry a DC offset of their own.
proc temra::measure::tone_term {wave first count} {
    return [lindex [tone_terms $wave $first $count] 0]
}

# The +10 MHz term and its image at -10 MHz from the same fit, as {{re im} {re im}}.
proc temra::measure::tone_terms {wave first count} {
    variable tone
    set frequencies [list 0.0 $tone -$tone]
    set terms [baseband_terms $wave $frequencies $first $count]
    return [list [term $terms $frequencies $tone] [term $terms $frequencies -$tone]]
}

# The wanted term over its image in dB, negative when the image is larger. The image is floored
# at 240 dB under the wanted term so that an image of exactly zero still prints a number.
proc temra::measure::image_rejection_db {wanted image what} {
    set signal [magnitude $wanted]
    if {!($signal > 0)} {
        fail "$what is zero, so it has no image rejection"
    }
    return [expr {20.0 * log10($signal / max([magnitude $image], 1e-12 * $signal))}]
}
