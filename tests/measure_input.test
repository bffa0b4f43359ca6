# Known-answer tests of the measurement script: bad input and the command line

source [file join [file dirname [file normalize [info script]]] measure_support.tcl]

# Bad input

# code 0 at 12.3 mV for 120 ns, edited below line by line
set conv_path [baseband_file conv.txt [list [setting 0 0.0123 10.0]]]

test input-1 {a missing file is refused} -body {
    temra::measure::conv [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {cannot read *absent.txt: no such file}

test input-2 {a missing column is refused} -body {
    set path [wave_file no_qn.txt 1e-10 1200 {v(bb_ip) v(bb_qp) v(bb_in)} {apply {{i t} {list 0 0 0}}}]
    temra::measure::conv $path
} -returnCodes error -match glob -result {*missing column v(bb_qn)}

test input-3 {a garbled number is refused with its line} -body {
    temra::measure::conv [edited_copy $conv_path garbled.txt 500 {string map {e- x-} $line}]
} -returnCodes error -match glob -result {*line 501: garbled number*}

test input-4 {nan is refused} -body {
    temra::measure::conv [edited_copy $conv_path nan.txt 700 {lreplace $line 2 2 nan}]
} -returnCodes error -match glob -result {*line 701: garbled number 'nan' in column v(bb_qp)}

test input-5 {a short row is refused} -body {
    temra::measure::conv [edited_copy $conv_path short_row.txt 20 {lrange $line 0 end-1}]
} -returnCodes error -match glob -result {*line 21: expected 11 fields*}

test input-6 {a short segment is refused} -body {
    temra::measure::law [baseband_file short.txt [list [setting 0 0.01 0.0 120] [setting 1 0.01 22.5 70]]]
} -returnCodes error -match glob -result {*code 1 from 120.000 to 190.000 ns lasts 70.000 ns, less than the 75 ns*}

test input-7 {a non-uniform step is refused} -body {
    temra::measure::conv [edited_copy $conv_path uneven.txt 300 {lreplace $line 0 0 [format %.8e [expr {[lindex $line 0] + 3e-11}]]}]
} -returnCodes error -match glob -result {*line 301: time * is off the uniform step*}

test input-8 {raw data with a varying step is refused} -body {
    set path [wave_file raw.txt 1e-10 1200 {v(bb_ip)} {apply {{i t} {list 0}}}]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    set i 0
    foreach line [lrange $lines 1 end] {
        puts $channel [format " %.8e  0.0" [expr {1e-10 * $i + 2e-11 * ($i % 3)}]]
        incr i
    }
    close $channel
    temra::measure::read_wave $path v(bb_ip)
} -returnCodes error -match glob -result {*off the uniform step*}

test input-9 {a window that is not a whole number of samples is refused} -body {
    temra::measure::conv [baseband_file coarse.txt [list [setting 0 0.01 0.0 120]] 3e-10]
} -returnCodes error -match glob -result {*not a whole number of samples*}

test input-10 {a file without a header is refused} -body {
    temra::measure::conv [edited_copy $conv_path no_header.txt 0 {string cat " 0.0 0.0"}]
} -returnCodes error -match glob -result {*line 1: the header must start with 'time'*}

test input-11 {an empty file is refused} -body {
    temra::measure::law [makeFile {} empty.txt]
} -returnCodes error -match glob -result {*no header line*}

test input-12 {a code bit between the rails for 2 ns is refused} -body {
    set lines {}
    for {set i 1150} {$i < 1170} {incr i} {
        lappend lines $i
    }
    temra::measure::conv [edited_copy $conv_path mid_rail.txt $lines {lreplace $line 5 5 0.9}]
} -returnCodes error -match glob -result {*v(code_0) sits between the rails from 114.900 to 116.900 ns (0.9 V at the start)}

test input-13 {a glitch of the code inside a setting is refused} -body {
    temra::measure::conv [edited_copy $conv_path glitch.txt 1150 {lreplace $line 5 5 1.8}]
} -returnCodes error -match glob -result {*code 0 is applied twice, at 0.000 ns and at 114.900 ns}

test input-14 {an unknown option is refused} -body {
    temra::measure::conv $conv_path --vinc 0.01
} -returnCodes error -match glob -result {unknown option --vinc*}

test input-15 {an option value that is not a number is refused} -body {
    temra::measure::conv $conv_path --v_inc ten
} -returnCodes error -match glob -result {option --v_inc must be a positive number*}

# Command line

test command-1 {figures print as name = number} -body {
    run conv $conv_path
} -result [list 0 "gain_db = [format %.4f [db20 1.23]]\npower_mw = 4.5000"]

test command-2 {a failure prints Error: and exits non-zero} -body {
    run law $conv_path --f_rf 1e9
} -match glob -result {1 {Error: unknown option --f_rf*}}

test command-3 {an unknown mode fails} -body {
    run gain $conv_path
} -match glob -result {1 {Error: unknown mode 'gain'*}}

test command-4 {missing arguments fail} -body {
    run conv
} -match glob -result {1 {Error: usage:*}}

finish_tests
