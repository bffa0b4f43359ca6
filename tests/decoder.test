# tcltest cases for the decoder bench runner and its reset test

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches decoder run.tcl]
set work [file join $root build tests decoder]
file delete -force $work
file mkdir $work

set decoder [file join $root rtl temra_decoder.sv]

proc copy_with {name from to} {
    set channel [open $::decoder r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$from is not in the decoder"
    }
    set path [file join $::work $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# reset test

test reset-1 {the decoder leaves no line unknown} -body {
    reset_unknowns $decoder $work
} -result 0

# A copy that resets every line but rot[0] must show that one line.
test reset-2 {one reset value removed} -body {
    reset_unknowns [copy_with one_reset_missing {rot <= CODE_ZERO_ROT;} \
        {rot[63:1] <= CODE_ZERO_ROT[63:1];}] $work
} -result 1

# No reset branch at all leaves all 64 lines unknown.
test reset-3 {reset ignored} -body {
    reset_unknowns [copy_with no_reset {rot <= CODE_ZERO_ROT;} {rot <= rot;}] $work
} -result 64

# parsing

test parse-1 {failure lines and their count} -body {
    parse_bench "code 1 from 0 phase 23.767 deg\nFAIL code 2 from 1: 9 slices at rotation 0, not 8\nfailures=1\n"
} -result {1 {{FAIL code 2 from 1: 9 slices at rotation 0, not 8}}}

test parse-2 {no figure line} -body {
    parse_bench "code 1 from 0 phase 23.767 deg\n"
} -returnCodes error -result {bench printed 0 failures lines, not one}

test parse-3 {two figure lines} -body {
    parse_bench "failures=0\nfailures=0\n"
} -returnCodes error -result {bench printed 2 failures lines, not one}

test parse-4 {count and lines disagree} -body {
    parse_bench "FAIL one\nFAIL two\nfailures=1\n"
} -returnCodes error -result {bench counts 1 failures but printed 2}

test parse-5 {garbled reset figure} -body {
    parse_reset "reset_unknowns=x\n"
} -returnCodes error -result {reset test printed 0 reset_unknowns lines, not one}

# Icarus failures

test icarus-1 {a decoder that does not compile} -body {
    bench_failures [copy_with broken {endmodule} {endmodul}] \
        [file join $root tests cases model typical.params] $work
} -returnCodes error -match glob -result {Icarus failed to compile temra_decoder_tb.vvp:*}

test icarus-2 {the model stops on a missing parameter file} -body {
    bench_failures $decoder [file join $work no_such.params] $work
} -returnCodes error -match glob -result {Icarus run temra_decoder_tb.vvp failed, see *bench.log}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
