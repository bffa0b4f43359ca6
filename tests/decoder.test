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

# Lines unknown and lines known but not code 0's, at reset from unknown inputs and at
# reset mid-run
proc reset_counts {decoder} {
    lassign [reset_figures $decoder $::work] unknowns - mismatches -
    return [list $unknowns $mismatches]
}

# the figures that the runner prints, run as signoff runs it
proc run_bench {name decoder} {
    set folder [file join $::work $name.run]
    file delete -force $folder
    file mkdir $folder
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] \
        [file join $::root benches decoder run.tcl] --decoder $decoder 2>@1]
    set figures [dict create output $output]
    foreach name {failures reset_unknowns reset_mismatches} {
        set values [regexp -all -inline -line [format {^%s = ([0-9]+)$} $name] $output]
        if {[llength $values] != 2} {
            error "runner printed [expr {[llength $values] / 2}] $name lines"
        }
        dict set figures $name [lindex $values 1]
    }
    return $figures
}

# A deliberate test bug applied to a copy of the decoder
proc patched {patch} {
    set folder [file join $::work [file rootname [file tail $patch]]]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy $::decoder [file join $folder rtl]
    exec patch --quiet --batch -p1 -d $folder < $patch
    return [file join $folder rtl temra_decoder.sv]
}

# reset test

test reset-1 {the decoder leaves no line unknown or wrong} -body {
    reset_counts $decoder
} -result {0 0}

# A copy that resets every line but rot[0] shows it unknown from unknown inputs, and still
# low (code 10's value) when reset comes mid-run.
test reset-2 {one reset value removed} -body {
    reset_counts [copy_with one_reset_missing {rot <= CODE_ZERO_ROT;} \
        {rot[63:1] <= CODE_ZERO_ROT[63:1];}]
} -result {1 1}

# No reset branch at all leaves all 64 lines unknown, and mid-run keeps code 10's lines,
# two of them wrong in every slice.
test reset-3 {reset ignored} -body {
    reset_counts [copy_with no_reset {rot <= CODE_ZERO_ROT;} {rot <= rot;}]
} -result {64 32}

test reset-4 {reset taken only at a clock edge} -body {
    reset_counts [copy_with synchronous_reset {always_ff @(posedge clk or negedge rst_n)} \
        {always_ff @(posedge clk)}]
} -result {64 32}

# whole runs

test run-1 {the decoder passes the bench and the reset test} -body {
    dict remove [run_bench decoder $decoder] output
} -result {failures 0 reset_unknowns 0 reset_mismatches 0}

# The all-zeros reset leaves no line unknown, so both the bench and the reset test must
# compare the values.
test mutant-1 {reset to all zeros} -body {
    set figures [run_bench reset_all_zeros \
        [patched [file join $root tests cases decoder reset_all_zeros.patch]]]
    list [expr {[dict get $figures failures] > 0}] [dict get $figures reset_unknowns] \
        [expr {[dict get $figures reset_mismatches] > 0}]
} -result {1 0 1}

# The groups' counts are right at every code, so the centroids and the bench's own order
# must both see the exchange.
test mutant-2 {slices 7 and 14 exchanged in the order} -body {
    set figures [run_bench slices_7_14_exchanged \
        [patched [file join $root tests cases decoder slices_7_14_exchanged.patch]]]
    set output [dict get $figures output]
    list [expr {[dict get $figures failures] > 0}] \
        [regexp {FAIL code 1 from 0: slices at rotation 1 centre on 8\.800} $output] \
        [regexp {FAIL code 2 from 1: slices out of the interleaved order: 7 14} $output]
} -result {1 1 1}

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
    parse_reset "reset_unknowns=x\nreset_mismatches=0\n"
} -returnCodes error -result {reset test printed 0 reset_unknowns lines, not one}

test parse-6 {no mismatch figure} -body {
    parse_reset "reset_unknowns=0\n"
} -returnCodes error -result {reset test printed 0 reset_mismatches lines, not one}

test parse-7 {mismatch count and lines disagree} -body {
    parse_reset "mismatch rot\[0\] 0, not 1, reset held\nreset_unknowns=0\nreset_mismatches=2\n"
} -returnCodes error -result {reset test counts 2 mismatch lines but printed 1}

test parse-8 {both figures with their lines} -body {
    parse_reset "unknown rot\[4\] x, reset held\nmismatch rot\[0\] 0, not 1, reset held\nreset_unknowns=1\nreset_mismatches=1\n"
} -result {1 {{unknown rot[4] x, reset held}} 1 {{mismatch rot[0] 0, not 1, reset held}}}

# Icarus failures

test icarus-1 {a decoder that does not compile} -body {
    bench_failures [copy_with broken {endmodule} {endmodul}] \
        [file join $root tests cases model typical.params] $work
} -returnCodes error -match glob -result {Icarus failed to compile temra_decoder_tb.vvp:*}

test icarus-2 {the model stops on a missing parameter file} -body {
    bench_failures $decoder [file join $work no_such.params] $work
} -returnCodes error -match glob -result {Icarus run temra_decoder_tb.vvp failed, see *bench.log}

# Icarus warns "sorry" about a constant select in an always_comb, exits with 0 and writes
# the image, so the runner itself must stop.
test icarus-3 {a construct that Icarus leaves out} -body {
    run_bench sorry [copy_with sorry {endmodule} \
        "  logic spare;\n  always_comb spare = code\[0\];\n\nendmodule"]
} -returnCodes error -match glob \
    -result {decoder: Icarus left out a construct in temra_decoder_tb.vvp: *sorry: constant selects*}

test icarus-4 {a sorry in a run's output} -body {
    check_sorry "code 1 from 0 phase 23.767 deg\nSORRY: a feature left out\n" "the run"
} -returnCodes error -result {Icarus left out a construct in the run: SORRY: a feature left out}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
