# tcltest cases for the crossings table

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set script [file join $root tcl temra_crossings.tcl]
source $script
cd $root

set cases tests/cases/crossings
set config $cases/config.toml
set corners {hot cold}
set benches {conv s11 stability}
set logs [lmap name {hot_conv cold_conv hot_s11 cold_s11 hot_stability cold_stability} {
    string cat $cases/ $name .log
}]

proc command_line {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc one_log {name} {
    temra::crossings::read_log $::cases/$name.log
}

# Garbled copies of a good log, written to the scratch folder
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] temra_crossings_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc garbled {name change} {
    set channel [open $::cases/hot_conv.log r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    switch -- [lindex $change 0] {
        insert {set lines [linsert $lines [lindex $change 1] [lindex $change 2]]}
        drop {set lines [lreplace $lines [lindex $change 1] [lindex $change 1]]}
        map {set lines [lmap line $lines {string map [lrange $change 1 end] $line}]}
        empty {set lines {}}
    }
    return [makeFile [join $lines \n] $name.log]
}

# rows of the configuration

test rows-1 {rows come through the include, with their corners and samples} -body {
    lmap row [temra::crossings::rows $config] {
        list [dict get $row name] [dict get $row bench] [dict get $row quantity] \
            [dict get $row corners] [dict get $row samples]
    }
} -result {{conv_gain conv gain_db {} 0} {power conv power_mw tt 0} {gain_mismatch conv gain_db {} 10} {s11 s11 s11_db {} 0} {stability stability phase_margin_deg {} 0}}

test rows-2 {a row without its name} -body {
    temra::crossings::rows $cases/no_name.toml
} -returnCodes error -match glob -result {*row at line 2 has no name}

test rows-3 {a missing include} -body {
    temra::crossings::rows $cases/missing_include.toml
} -returnCodes error -match glob -result {cannot read */nothing_here.toml: no such file}

# one log

test log-1 {figures, rows and the point's settings} -body {
    set run [one_log hot_s11]
    list [dict get $run bench] [dict get $run corner] [dict get $run changes] \
        [dict get $run figures] [dict get $run rows]
} -result {s11 hot f_rf=1.5e9 {s11_db -9.1234 worst_code 2} {s11 {status met value -9.123411 limits {at most -7} where {hot f_rf=1.5e9}}}}

test log-2 {a missed row keeps its sign and status} -body {
    dict get [one_log cold_conv] rows conv_gain
} -result {status missed value 7.431122 limits {at least 8} where cold}

test log-3 {a failed run} -body {
    set run [one_log cold_stability]
    list [dict get $run fault] [dict get $run rows stability status]
} -result {{ngspice stopped: Timestep too small; see build/crossings/cold/stability/spec/stability/cold/run.log} failed}

test log-4 {an unparsed line} -body {
    temra::crossings::read_log [garbled unparsed_line {insert 1 {Traceback (most recent call last):}}]
} -returnCodes error -match glob -result {*line 2: unparsed line: Traceback*}

test log-5 {a run that did not finish} -body {
    temra::crossings::read_log [garbled unclosed {drop 3}]
} -returnCodes error -match glob -result {*no closing line*}

test log-6 {a garbled figure} -body {
    temra::crossings::read_log [garbled bad_figure {map gain_db=9.3102, gain_db=9.31x,}]
} -returnCodes error -match glob -result {*unparsed figure 'gain_db=9.31x'}

test log-7 {an empty log} -body {
    temra::crossings::read_log [garbled empty empty]
} -returnCodes error -match glob -result {*no closing line*}

test log-8 {a missing log} -body {
    one_log nothing_here
} -returnCodes error -match glob -result {cannot read *nothing_here.log: no such file}

# table

set known {| Figure | Limit | hot | cold |
|---|---|---|---|
| conv.gain_db | at least 8 | 9.3102 met | 7.4311 missed |
| conv.power_mw | at most 30, at tt only | 20.114 recorded | 31.204 recorded |
| conv.supply_ma | none | 11.174 | 15.76 |
| s11.s11_db (f_rf=1.5e9) | at most -7 | -9.1234 met | -6.5012 missed |
| s11.worst_code (f_rf=1.5e9) | none | 2 | 10 |
| stability.phase_margin_deg | at least 45 | 95.971 met | run failed |
| stability.pm_gap_deg | none | 127.15 | run failed |}

test table-1 {known table} -body {
    join [dict get [temra::crossings::table $config $logs $corners $benches] table] \n
} -result $known

test table-2 {logs in the other order give the same table} -body {
    join [dict get [temra::crossings::table $config [lreverse $logs] $corners $benches] table] \n
} -result $known

test table-3 {corners in the other order swap the columns} -body {
    lindex [dict get [temra::crossings::table $config $logs {cold hot} $benches] table] 2
} -result {| conv.gain_db | at least 8 | 7.4311 missed | 9.3102 met |}

test table-4 {counts and notes} -body {
    set result [temra::crossings::table $config $logs $corners $benches]
    list [dict get $result counts] [llength [dict get $result notes]]
} -result {{met 3 missed 2 failed 1 recorded 2} 3}

test table-5 {a pair without a log} -body {
    temra::crossings::table $config [lrange $logs 0 end-1] $corners $benches
} -returnCodes error -result {no log of stability at cold}

# a row at its own point (at = {vdd = 1.62}), printed by signoff as a second figure line

set point_config $cases/point_config.toml
set point_logs [list $cases/hot_conv_point.log $cases/cold_conv_point.log]

test point-1 {a row's own point, and none for a list of points} -body {
    list [temra::crossings::points {{vdd = 1.62}} here] \
        [temra::crossings::points {{f_rf = [1.0e9, 1.5e9]}} here]
} -result {vdd=1.62 {}}

test point-2 {the point comes through the include} -body {
    lmap row [temra::crossings::rows $point_config] {
        if {[dict get $row at] eq ""} continue
        list [dict get $row name] [dict get $row at]
    }
} -result {{gain_low_supply vdd=1.62}}

test point-3 {the second figure line is kept apart} -body {
    set run [one_log hot_conv_point]
    list [dict get $run figures gain_db] [dict get $run variants vdd=1.62 figures gain_db]
} -result {9.3102 9.1005}

test point-4 {the same point twice} -body {
    temra::crossings::read_log [makeFile [join [list \
        {conv hot vdd=1.62: gain_db=9.3102} {conv hot vdd=1.62: gain_db=9.1005} \
        {Not a sign-off. done}] \n] twice.log]
} -returnCodes error -match glob -result {*same point*}

test point-5 {a second line of another corner} -body {
    temra::crossings::read_log [makeFile [join [list \
        {conv hot: gain_db=9.3102} {conv cold vdd=1.62: gain_db=9.1005} \
        {Not a sign-off. done}] \n] other_corner.log]
} -returnCodes error -match glob -result {*another bench, corner*}

test point-6 {the row at its own point in the table, judged at its corners only} -body {
    set result [temra::crossings::table $point_config $point_logs $corners conv]
    list [lindex [dict get $result table] end] [dict get $result counts]
} -result {{| conv.gain_db (vdd=1.62) | at least 8, at hot only | 9.1005 met | 6.9822 recorded |} {met 2 missed 1 failed 0 recorded 3}}

test point-7 {the same table from the logs in the other order} -body {
    lindex [dict get [temra::crossings::table $point_config [lreverse $point_logs] $corners conv] table] end
} -result {| conv.gain_db (vdd=1.62) | at least 8, at hot only | 9.1005 met | 6.9822 recorded |}

test point-8 {a log without the second line fails the pointed row} -body {
    set result [temra::crossings::table $point_config [list $cases/hot_conv.log $cases/cold_conv_point.log] $corners conv]
    lindex [dict get $result table] end
} -result {| conv.gain_db (vdd=1.62) | at least 8, at hot only | run failed | 6.9822 recorded |}

test table-6 {a log given twice} -body {
    temra::crossings::table $config [concat $logs [lindex $logs 0]] $corners $benches
} -returnCodes error -match glob -result {*a second log of conv at hot}

test table-7 {a row that disagrees with its figure} -body {
    temra::crossings::table $config [lreplace $logs 0 0 [garbled row_disagrees {map {9.310213 dB} {9.410213 dB}}]] $corners $benches
} -returnCodes error -match glob -result {*row conv_gain reads 9.410213, but gain_db = 9.3102}

test table-8 {a row judged at another corner} -body {
    temra::crossings::table $config [lreplace $logs 0 0 [garbled row_elsewhere {map {(at least 8) at hot} {(at least 8) at cold}}]] $corners $benches
} -returnCodes error -match glob -result {*row conv_gain is at cold, not at hot}

test table-9 {a corner that was not asked for} -body {
    temra::crossings::table $config $logs {hot} $benches
} -returnCodes error -match glob -result {*conv at cold was not asked for}

# command line

test command-1 {a missed row or a failed run exits 1 after the table} -body {
    lassign [command_line $config --corners hot,cold --benches conv,s11,stability {*}$logs] code output
    list $code [string match "$known*Verdicts: 3 met, 2 missed, 1 failed, 2 recorded" $output]
} -result {1 1}

test command-2 {every row met exits 0} -body {
    command_line $config --corners hot --benches conv $cases/hot_conv.log
} -result {0 {| Figure | Limit | hot |
|---|---|---|
| conv.gain_db | at least 8 | 9.3102 met |
| conv.power_mw | at most 30, at tt only | 20.114 recorded |
| conv.supply_ma | none | 11.174 |

Verdicts: 1 met, 0 missed, 0 failed, 1 recorded}}

test command-3 {a garbled log stops the table} -body {
    command_line $config --corners hot --benches conv [garbled unparsed_line {insert 1 {Traceback (most recent call last):}}]
} -match glob -result {2 {Error: *unparsed line*}}

test command-4 {no corners} -body {
    command_line $config --benches conv $cases/hot_conv.log
} -match glob -result {2 {Error: usage:*}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
