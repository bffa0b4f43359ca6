# tcltest cases for the command benches' ngspice run and supply check

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_bench.tcl]
set cases [file join $root tests cases bench]
set scratch [makeDirectory bench_runs]
foreach deck {supply.sp open_resistor.sp} {
    file copy -force [file join $cases $deck] $scratch
}

test run-1 {a good deck returns its table and leaves its log} -body {
    set table [run_ngspice $scratch [file join $scratch supply.sp] out.txt]
    list [file tail $table] [file exists [file join $scratch supply.log]]
} -result {out.txt 1}

test run-2 {a deck that ngspice refuses fails} -body {
    run_ngspice $scratch [file join $scratch open_resistor.sp] out.txt
} -returnCodes error -match glob -result {ngspice failed on *open_resistor.sp: *}

test run-3 {a table the deck does not write fails} -body {
    run_ngspice $scratch [file join $scratch supply.sp] missing.txt
} -returnCodes error -match glob -result {ngspice failed on *: no missing.txt; *}

test supply-1 {the intended supply passes} -body {
    check_supply [run_ngspice $scratch [file join $scratch supply.sp] out.txt] 1.8
} -result {}

test supply-2 {a table at another supply fails} -body {
    check_supply [run_ngspice $scratch [file join $scratch supply.sp] out.txt] 1.62
} -returnCodes error -match glob -result {*ran at 1.8 V, not at 1.62 V}

test setting-1 {an unset or empty setting fails} -body {
    set ::env(TEMRA_EMPTY) ""
    list [catch {setting TEMRA_EMPTY} first] [catch {setting TEMRA_UNSET_NAME} second] $second
} -result {1 1 {TEMRA_UNSET_NAME is not set; this bench runs under signoff}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
