# Known-answer tests of the measurement script: noise figure

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Noise

proc noise_file {name column rows} {
    set lines [list [format " %-15s %-15s" frequency $column]]
    foreach {f value} $rows {
        lappend lines [format " %.8e  %.8e" $f $value]
    }
    return [makeFile [join $lines \n] $name]
}

# Baseband run of the noise deck: a gain of 4 (40 mV of y for 10 mV) at +10 MHz, and a probe
# of 100 uA a node at +20 MHz into 212.5 ohm in parallel with 18.72 pF, which is 0.25 of the
# conductance at 10 MHz. Re(Z) at 10 MHz is then 212.5 / 1.0625 = 200 ohm, so the baseband
# part is 4 * 200 / (50 * 4^2) = 1.0 of the source's noise. Settings may scale the signal, turn
# the probe, or swap I and Q.
proc probe_setting {{signal 0.04} {turn 0.0} {extra {}}} {
    set z_phase [expr {-atan(0.5) * 180 / $::pi}]
    set y_probe [expr {2 * 1e-4 * 212.5 / hypot(1.0, 0.5)}]
    return [dict create code 0 length 75 offset {0.002 0.001} {*}$extra tones [list \
        [list 10e6 $signal 40.0] [list 20e6 $y_probe [expr {$z_phase + $turn}]] \
        {-10e6 0.0004 10.0} {-20e6 0.0003 -50.0}]]
}

# A 50 ohm reference at 290 K reads 0.89486 nV/sqrt(Hz). The circuit sits at 16.85 C, which is
# 290 K, unless a test gives another temperature.
set density [expr {sqrt(4 * 1.380649e-23 * 290.0 * 50)}]
set baseband_noise [baseband_file noise_baseband.txt [list [probe_setting]]]
set source_noise [noise_file source.txt source [list 1e9 $density 1.2e9 $density]]
set rf_double [noise_file element_a.txt element [list 1e9 [expr {$density * sqrt(2)}] 1.2e9 [expr {$density * sqrt(2)}]]]

proc noise_figures {element baseband args} {
    temra::measure::noise $element --source $::source_noise --baseband $baseband \
        --i_probe 1e-4 --f_probe 20e6 --temp 16.85 {*}$args
}

proc noise_summary {figures} {
    lmap name {nf_db nf_rf_db nf_bb_db gain_db bb_ohm} {
        string map {-0.0000 0.0000} [format %.4f [figure $figures $name]]
    }
}

test noise-1 {RF part of 2 and baseband part of 1 add to 3, 4.77 dB} -body {
    noise_summary [noise_figures $rf_double $baseband_noise]
} -result {4.7712 3.0103 0.0000 12.0412 200.0000}

test noise-2 {the worse frequency of the RF part is the figure, listed last} -body {
    set element [noise_file element_b.txt element [list 1e9 $density 1.2e9 [expr {$density * 2}]]]
    noise_summary [noise_figures $element $baseband_noise]
} -result {6.9897 6.0206 0.0000 12.0412 200.0000}

test noise-3 {the worse frequency of the RF part is the figure, listed first} -body {
    set element [noise_file element_c.txt element [list 1e9 [expr {$density * 2}] 1.2e9 $density]]
    noise_summary [noise_figures $element $baseband_noise]
} -result {6.9897 6.0206 0.0000 12.0412 200.0000}

test noise-4 {files of different frequencies are refused} -body {
    noise_figures [noise_file element_d.txt element {1e9 1e-9 1.3e9 1e-9}] $baseband_noise
} -returnCodes error -match glob -result {*different frequencies*}

test noise-5 {the source, baseband and probe options are required} -body {
    list [catch {temra::measure::noise $rf_double --baseband $baseband_noise --i_probe 1e-4 --f_probe 20e6 --temp 27} one] $one \
        [catch {temra::measure::noise $rf_double --source $source_noise --i_probe 1e-4 --f_probe 20e6 --temp 27} two] $two \
        [catch {temra::measure::noise $rf_double --source $source_noise --baseband $baseband_noise --f_probe 20e6 --temp 27} three] $three
} -result {1 {option --source is required} 1 {option --baseband is required} 1 {option --i_probe is required}}

test noise-6 {a zero density is refused} -body {
    noise_figures [noise_file element_f.txt element {1e9 0 1.2e9 1e-9}] $baseband_noise
} -returnCodes error -match glob -result {*noise density of zero*}

test noise-7 {twice the gain is a quarter of the baseband part} -body {
    noise_summary [noise_figures $rf_double [baseband_file noise_gain2.txt [list [probe_setting 0.08]]]]
} -result {3.5218 3.0103 -6.0206 18.0618 200.0000}

test noise-8 {a probe of twice the current given halves Re(Z) and the baseband part} -body {
    noise_summary [noise_figures $rf_double $baseband_noise --i_probe 2e-4]
} -result {3.9794 3.0103 -3.0103 12.0412 100.0000}

test noise-9 {the referred gain is the one of the same run: v_inc halves scales it by 2} -body {
    noise_summary [noise_figures $rf_double $baseband_noise --v_inc 0.005]
} -result {3.5218 3.0103 -6.0206 18.0618 200.0000}

test noise-10 {swapped I and Q put the signal at its image and are refused} -body {
    noise_figures $rf_double [baseband_file noise_swap.txt [list [probe_setting 0.04 0.0 {swap 1}]]]
} -returnCodes error -match glob -result {*the signal term at 1e+07 Hz is * V against * V at its image, so I and Q are swapped or the signal is missing}

test noise-11 {a probe of the wrong sign gives a negative conductance and is refused} -body {
    noise_figures $rf_double [baseband_file noise_sign.txt [list [probe_setting 0.04 180.0]]]
} -returnCodes error -match glob -result {*the probe sees a conductance of -* S, so its sign or phase is wrong}

test noise-12 {a baseband run without the probe is refused} -body {
    set setting [dict create code 0 length 75 tones {{10e6 0.04 40.0}}]
    noise_figures $rf_double [baseband_file noise_no_probe.txt [list $setting]]
} -returnCodes error -match glob -result {*the probe term at 2e+07 Hz is * so I and Q are swapped or the probe is missing}

test noise-13 {a baseband run shorter than 25 ns of settling and the 50 ns window is refused} -body {
    noise_figures $rf_double [baseband_file noise_short.txt [list [dict replace [probe_setting] length 70]]]
} -returnCodes error -match glob -result {*code held from 0.000 to 70.000 ns lasts 70.000 ns, less than the 75 ns*}

test noise-14 {a missing baseband file is refused} -body {
    noise_figures $rf_double [file join [temporaryDirectory] absent_baseband.txt]
} -returnCodes error -match glob -result {cannot read *absent_baseband.txt: no such file}

# The baseband part scales with the circuit's temperature over 290 K: 233.15 K at -40 C gives
# 0.80397 of the source's noise, and 398.15 K at 125 C gives 1.37293.
test noise-15 {a cold circuit reads a smaller baseband part, -0.9476 dB at -40 C} -body {
    noise_summary [noise_figures $rf_double $baseband_noise --temp -40]
} -result {4.4777 3.0103 -0.9476 12.0412 200.0000}

test noise-16 {a hot circuit reads a larger baseband part, +1.3765 dB at 125 C} -body {
    noise_summary [noise_figures $rf_double $baseband_noise --temp 125]
} -result {5.2801 3.0103 1.3765 12.0412 200.0000}

test noise-17 {the temperature leaves the RF part alone} -body {
    set element [noise_file element_g.txt element [list 1e9 [expr {$density * 4}] 1.2e9 [expr {$density * 4}]]]
    lmap temp {-40 27 125} {format %.4f [figure [noise_figures $element $baseband_noise --temp $temp] nf_rf_db]}
} -result {12.0412 12.0412 12.0412}

# A resistor given temp=16.85 in ngspice 45 makes its noise at 317 K, because the simulator adds
# TNOM (27 C) to the instance temperature.
test noise-18 {a reference at 317 K is refused} -body {
    set wrong [expr {sqrt(4 * 1.380649e-23 * 317.0 * 50)}]
    noise_figures $rf_double $baseband_noise --source [noise_file source_317.txt source [list 1e9 $wrong 1.2e9 $wrong]]
} -returnCodes error -match glob -result {*source_317.txt: the reference reads 9.3559e-10 V/sqrt(Hz) at 1e+09 Hz, which is a 50 ohm resistor at 317.00 K, not at 290 K*}

test noise-19 {a reference at the corner's 233.15 K, on the second frequency only, is refused} -body {
    set cold [expr {sqrt(4 * 1.380649e-23 * 233.15 * 50)}]
    noise_figures $rf_double $baseband_noise --source [noise_file source_cold.txt source [list 1e9 $density 1.2e9 $cold]]
} -returnCodes error -match glob -result {*at 1.2e+09 Hz, which is a 50 ohm resistor at 233.15 K, not at 290 K*}

test noise-20 {the reference may sit 0.4% off 4kT at 290 K, and not 0.6%} -body {
    set high [noise_file source_high.txt source [list 1e9 [expr {$density * 1.004}] 1.2e9 [expr {$density * 1.004}]]]
    set low [noise_file source_low.txt source [list 1e9 [expr {$density * 0.994}] 1.2e9 [expr {$density * 0.994}]]]
    list [catch {noise_figures $rf_double $baseband_noise --source $high}] \
        [catch {noise_figures $rf_double $baseband_noise --source $low}]
} -result {0 1}

test noise-21 {the circuit's temperature is required} -body {
    temra::measure::noise $rf_double --source $source_noise --baseband $baseband_noise --i_probe 1e-4 --f_probe 20e6
} -returnCodes error -result {option --temp is required}

test noise-22 {a temperature that is not a number in C above absolute zero is refused} -body {
    lmap temp {cold -300 nan} {
        catch {noise_figures $rf_double $baseband_noise --temp $temp} message
        set message
    }
} -result {{option --temp must be the circuit's temperature in C, not 'cold'} {option --temp must be the circuit's temperature in C, not '-300'} {option --temp must be the circuit's temperature in C, not 'nan'}}

test command-7 {noise prints the total, its two parts, the gain and Re(Z)} -body {
    run noise $rf_double --source $source_noise --baseband $baseband_noise --i_probe 1e-4 --f_probe 20e6 --temp 16.85
} -result {0 {nf_db = 4.7712
nf_rf_db = 3.0103
nf_bb_db = 0.0000
gain_db = 12.0412
bb_ohm = 200.0000}}

finish_tests
