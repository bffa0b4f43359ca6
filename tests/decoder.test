# tcltest cases for the decoder bench runner and its reset test

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches decoder run.tcl]
set work [file join $root build tests decoder]
file delete -force $work
file mkdir $work

set decoder [file join $root rtl temra_decoder.sv]
set model [file join $root rtl temra_model.sv]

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
# reset mid-run, running, in power-down and in mute
proc reset_counts {decoder} {
    lassign [reset_figures $decoder $::work] unknowns - mismatches -
    return [list $unknowns $mismatches]
}

# the figures that the runner prints, run as signoff runs it
proc run_bench {name decoder {model ""}} {
    set folder [file join $::work $name.run]
    file delete -force $folder
    file mkdir $folder
    if {$model eq ""} {
        set model $::model
    }
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] \
        [file join $::root benches decoder run.tcl] --decoder $decoder --model $model 2>@1]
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

# A deliberate test bug applied to a copy of the decoder or the model
proc patched {patch {source ""}} {
    if {$source eq ""} {
        set source $::decoder
    }
    set folder [file join $::work [file rootname [file tail $patch]]]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy $source [file join $folder rtl]
    exec patch --quiet --batch -p1 -d $folder < $patch
    return [file join $folder rtl [file tail $source]]
}

# reset test

test reset-1 {the decoder leaves no line unknown or wrong} -body {
    reset_counts $decoder
} -result {0 0}

# A copy that resets every line but rot[0] shows it unknown from unknown inputs, and still
# low at each of the three resets mid-run (code 10, power-down, and mute at code 5, where
# slice 0 sits at rotation 1).
test reset-2 {one reset value removed} -body {
    reset_counts [copy_with one_reset_missing {rot <= CODE_ZERO_ROT;} \
        {rot[63:1] <= CODE_ZERO_ROT[63:1];}]
} -result {1 3}

# No reset branch at all leaves all 64 lines unknown. Mid-run it keeps the lines that were
# clocked in: two wrong in every slice at code 10 and in mute at code 5, and rotation 0's line
# low in every slice in power-down, so 32 + 16 + 32.
test reset-3 {reset ignored} -body {
    reset_counts [copy_with no_reset {rot <= CODE_ZERO_ROT;} {rot <= rot;}]
} -result {64 80}

test reset-4 {reset taken only at a clock edge} -body {
    reset_counts [copy_with synchronous_reset {always_ff @(posedge clk or negedge rst_n)} \
        {always_ff @(posedge clk)}]
} -result {64 80}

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

# Counts and centroids in mute must both see slice 15 in the wrong group, and so must the
# model's output, which is (-2, 0) in place of zero.
test mutant-3 {slice 15 turned with the second mute group} -body {
    set figures [run_bench mute_slice_15_turned \
        [patched [file join $root tests cases decoder mute_slice_15_turned.patch]]]
    set output [dict get $figures output]
    list [expr {[dict get $figures failures] > 0}] \
        [regexp {FAIL mute at code 0: 7 slices at rotation 0, not 8} $output] \
        [regexp {FAIL mute at code 5: slices at rotation 3 centre on 8\.333} $output] \
        [regexp {FAIL mute at code 0: slices out of the mute split: 15\n} $output] \
        [regexp {FAIL mute at code 0: output -[0-9.]+ dB of code 0's, not below -30\.0 dB} $output]
} -result {1 1 1 1 1}

test mutant-4 {mute keeps the slices on in power-down} -body {
    set figures [run_bench mute_over_power_down \
        [patched [file join $root tests cases decoder mute_over_power_down.patch]]]
    set output [dict get $figures output]
    list [expr {[dict get $figures failures] > 0}] \
        [regexp {FAIL mute in power-down at code 0: lines not low in power-down: rot\[0\]=1 rot\[6\]=1 } $output] \
        [regexp {FAIL power-down at code 0:} $output]
} -result {1 1 0}

# The bench must see the load alone on the node in power-down, so a model that keeps the
# array's admittance there fails it, with a decay well under the load's own (3.97 ns in place
# of 6.67 ns with the typical parameters).
test mutant-5 {a model that keeps every slice's admittance with the slices cut off} -body {
    set figures [run_bench model_admittance_kept $decoder \
        [patched [file join $root tests cases decoder model_admittance_kept.patch] $model]]
    set found [regexp {FAIL power-down at code 0: output decays with ([0-9.]+) ns, not with the load's own ([0-9.]+) ns} \
        [dict get $figures output] -> measured wanted]
    list [expr {[dict get $figures failures] > 0}] $found [expr {$found && $measured < 0.7 * $wanted}]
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
    bench_failures [copy_with broken {endmodule} {endmodul}] $model \
        [file join $root tests cases model typical.params] $work
} -returnCodes error -match glob -result {Icarus failed to compile temra_decoder_tb.vvp:*}

test icarus-2 {the model stops on a missing parameter file} -body {
    bench_failures $decoder $model [file join $work no_such.params] $work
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

# An input that the benches do not drive would float and still compile.
test icarus-5 {a decoder input left unconnected} -body {
    run_bench spare_input [copy_with spare_input {    input  logic        mute,} \
        "    input  logic        mute,\n    input  logic        spare,"]
} -returnCodes error -match glob \
    -result {decoder: Icarus warned while compiling temra_decoder_tb.vvp: *dangling input port 5 (spare) floating*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
