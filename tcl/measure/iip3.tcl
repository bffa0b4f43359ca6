# Temra measurement: out-of-band IIP3

# Out-of-band IIP3 from one transient at code 0: two blockers of incident amplitude v_b whose
# third-order product lands at +10 MHz in y, and a reference tone of v_ref at -10 MHz for the
# in-band gain. The product is referred to the input through that gain, and
# IIP3 = P_b + (P_b - P_im3) / 2 with powers into 50 ohm. Its many products are taken as
# Fourier terms over 100 ns of whole periods.
proc temra::measure::iip3 {file args} {
    variable tone
    variable reference_ohm
    variable fourier_window
    variable settling
    set option [options $args [dict create v_b 0.0316228 v_ref 0.01 vdd {}] {v_b v_ref vdd}]
    set wave [read_wave $file [bb_names]]
    set segments [segments $wave [dict get $option vdd]]
    lassign [window $wave [find_code $wave $segments 0] $fourier_window $settling] first count
    set reference [magnitude [baseband $wave -$tone $first $count]]
    set product [magnitude [baseband $wave $tone $first $count]]
    set gain [expr {$reference / [dict get $option v_ref]}]
    if {$gain < 0.01} {
        fail "$file: the -10 MHz reference term is [format %.3g $reference] V, over 40 dB under\
            the reference tone, so the tone is missing"
    }
    set referred [expr {$product / $gain}]
    set v_b [dict get $option v_b]
    if {!($referred > 0)} {
        fail "$file: no third-order product at +10 MHz"
    }
    set p_b [expr {10.0 * log10($v_b ** 2 / (2.0 * $reference_ohm) / 1e-3)}]
    set p_im3 [expr {10.0 * log10($referred ** 2 / (2.0 * $reference_ohm) / 1e-3)}]
    return [dict create oob_iip3_dbm [expr {$p_b + ($p_b - $p_im3) / 2.0}] \
        im3_dbc [expr {$p_im3 - $p_b}] gain_ref_db [expr {20.0 * log10($gain)}]]
}
