# Known-answer tests of the measurement script: out-of-band IIP3

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Out-of-band IIP3

# A gain of 4 on the -10 MHz reference (40 mV for 10 mV) and 2.53 mV of product at +10 MHz,
# which refers to 0.632 mV at the input. With -20 dBm blockers (31.6 mV) that is -53.98 dBm,
# so IIP3 = -20 + 33.98 / 2 = -3.01 dBm. The blockers themselves sit at +80 and +150 MHz.
proc iip3_setting {product {extra {}}} {
    return [dict create code 0 length 130 {*}$extra tones [list {-10e6 0.04 30} [list 10e6 $product -70] \
        {80e6 0.02 10} {150e6 0.01 0}]]
}

test iip3-1 {known IIP3 of -3.01 dBm} -body {
    set figures [temra::measure::iip3 [baseband_file iip3_a.txt [list [iip3_setting 2.529822e-3]] 5e-11]]
    list [format %.2f [figure $figures oob_iip3_dbm]] [format %.2f [figure $figures im3_dbc]] \
        [format %.3f [figure $figures gain_ref_db]]
} -result {-3.01 -33.98 12.041}

test iip3-2 {twice the product lowers IIP3 by 3.01 dB} -body {
    format %.2f [figure [temra::measure::iip3 [baseband_file iip3_b.txt [list [iip3_setting 5.059644e-3]] 5e-11]] oob_iip3_dbm]
} -result -6.02

test iip3-3 {swapped I and Q move the reference and the product to the wrong sides} -body {
    set figures [temra::measure::iip3 [baseband_file iip3_c.txt [list [iip3_setting 2.529822e-3 {swap 1}]] 5e-11]]
    expr {abs([figure $figures oob_iip3_dbm] + 3.01) > 10}
} -result 1

test iip3-4 {no reference tone is refused} -body {
    set setting [dict create code 0 length 130 tones {{10e6 0.001 0}}]
    temra::measure::iip3 [baseband_file iip3_d.txt [list $setting] 5e-11]
} -returnCodes error -match glob -result {*reference term*the tone is missing}

finish_tests
