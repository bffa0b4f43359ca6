# tcltest cases for the wiring budgets of the drawn array

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set script [file join $root layout wiring.tcl]
source $script
cd $root
wiring::read_kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

set cases tests/cases/wiring
set logs [list $cases/slice_tt.log $cases/slice_fast_hot.log]

proc command_line {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# kit values
test sheet-room {metal1 at 30 C is the kit's res-high value} -body {
    near [wiring::sheet metal1 30.0] 0.139 1e-9
} -result 1

test sheet-hot {metal1 at 125 C carries both temperature coefficients} -body {
    near [wiring::sheet metal1 125.0] [expr {0.139 * (1 + 3.179e-3 * 95 + 3.094e-7 * 95 * 95)}] 1e-9
} -result 1

test sheet-metal5 {metal5 is about a quarter of metal1} -body {
    set ratio [expr {[wiring::sheet metal5 125.0] / [wiring::sheet metal1 125.0]}]
    expr {$ratio > 0.2 && $ratio < 0.3}
} -result 1

test width-tolerance {the res-high corner draws metal5 narrower} -body {
    near [wiring::effective metal5 15.0] [expr {15.0 - 0.119}] 1e-9
} -result 1

test derate-reference {no derating at 90 C} -body {
    near [wiring::derate 90.0] 1.0 1e-12
} -result 1

test derate-hot {Black's equation at 125 C} -body {
    near [wiring::derate 125.0] 0.2826 0.001
} -result 1

test derate-order {hotter is lower} -body {
    expr {[wiring::derate 125.0] < [wiring::derate 100.0]}
} -result 1

test limit-via4 {via4 limit at 125 C} -body {
    near [wiring::limit via4 125.0] [expr {2.49 * 0.2826}] 0.005
} -result 1

# cuts, as counted in the GDS of the drawn pads
test cuts-via1 {via1 area of a vdd pad} -body {
    wiring::cuts via1 1.6 15.8
} -result 245

test cuts-via4 {via4 area of a vdd pad} -body {
    wiring::cuts via4 1.8 14.76
} -result 9

test cuts-too-small {an area below one cut holds none} -body {
    wiring::cuts via4 1.0 14.76
} -result 0

test cut-unknown {an unknown via fails} -body {
    wiring::cuts via9 1.0 1.0
} -returnCodes error -match glob -result {*no data for via9*}

# ladder fed at both ends
test ladder-one-tap {one tap between 1 and 3 ohm} -body {
    near [lindex [wiring::ladder 1.0 {} 3.0 {1.0}] 0] 0.75 1e-12
} -result 1

test ladder-one-tap-swapped {the same with the ends swapped} -body {
    near [lindex [wiring::ladder 3.0 {} 1.0 {1.0}] 0] 0.75 1e-12
} -result 1

test ladder-unequal {two taps, the current at the left} -body {
    lmap value [wiring::ladder 1.0 {1.0} 1.0 {2.0 0.0}] { format %.4f $value }
} -result {1.3333 0.6667}

test ladder-unequal-swapped {two taps, the current at the right} -body {
    lmap value [wiring::ladder 1.0 {1.0} 1.0 {0.0 2.0}] { format %.4f $value }
} -result {0.6667 1.3333}

test ladder-bad {a missing resistance fails} -body {
    wiring::ladder 1.0 {} 1.0 {1.0 1.0}
} -returnCodes error -match glob -result {*one resistance*}

test ladder-zero {a zero resistance fails} -body {
    wiring::ladder 0.0 {} 1.0 {1.0}
} -returnCodes error -match glob -result {*not positive*}

# Elmore delay from one end
test elmore-two {two taps} -body {
    wiring::elmore 1.0 {2.0} {1.0 1.0}
} -result {2.0 4.0}

test elmore-order {the far tap is later whatever the loads} -body {
    set delays [wiring::elmore 1.0 {1.0} {3.0 1.0}]
    expr {[lindex $delays 1] > [lindex $delays 0]}
} -result 1

# slice runs
test slice-worst {largest current and load over the runs} -body {
    lmap value [wiring::read_slice_logs $logs] { format %.4f $value }
} -result {1.0206 54.0711 4.5954}

test slice-worst-swapped {the same in the other order} -body {
    lmap value [wiring::read_slice_logs [lreverse $logs]] { format %.4f $value }
} -result {1.0206 54.0711 4.5954}

test slice-failed {a run without figures fails} -body {
    wiring::read_slice_logs [list $cases/slice_tt.log $cases/slice_failed.log]
} -returnCodes error -match glob -result {*no slice figures*}

# the whole calculation
test drawn-array {the drawn dimensions meet every budget} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    list $code [regexp {every budget met} $output] [regexp {\| rf_fb \| metal4 \| 4.0 \|} $output]
} -result {0 1 1}

test drawn-array-figures {drop and resistance of the drawn array} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    regexp {\| vdd strap \|[^\n]*\| ([0-9.]+) mV to the worst tap} $output -> drop
    regexp {([0-9.]+) ohm end to end} $output -> ohm
    list [expr {$drop > 3.5 && $drop < 4.5}] [expr {$ohm > 7.5 && $ohm < 8.5}]
} -result {1 1}

test narrow-strap {a 2 um strap misses its drop} -body {
    lassign [command_line $cases/narrow_strap.wiring {*}$logs] code output
    list $code [regexp {budgets missed} $output]
} -result {1 1}

test narrow-feedback {the first drawing's rf_fb is far over 10 ohm} -body {
    lassign [command_line $cases/narrow_feedback.wiring {*}$logs] code output
    regexp {([0-9.]+) ohm end to end} $output -> ohm
    list $code [expr {$ohm > 130 && $ohm < 160}]
} -result {1 1}

test one-end-gate-bus {the first drawing's rf_g is far over 3 ps} -body {
    lassign [command_line $cases/one_end_gate_bus.wiring {*}$logs] code output
    regexp {([0-9.]+) ps between slices} $output -> spread
    list $code [expr {$spread > 20}]
} -result {1 1}

test unequal-exits {LO exits of unequal length miss} -body {
    lassign [command_line $cases/unequal_exits.wiring {*}$logs] code output
    list $code [regexp {lengths differ by 4.50 um} $output]
} -result {1 1}

test exit-resistance {the path from the lod_3 pin to its line} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    regexp {lod_3 exit[^\n]*\| ([0-9.]+) ohm from the pin} $output -> ohm
    expr {$ohm > 9 && $ohm < 11}
} -result 1

# baseband buses, slice wires and LO lines
test baseband-strap {the drawn strap, stack and far end} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    regexp {([0-9.]+) ohm from the farthest slice to the pin} $output -> ohm
    expr {$ohm > 7.5 && $ohm < 8.2}
} -result 1

test baseband-metal2 {0.8 um of metal2 alone is far over 10 ohm} -body {
    lassign [command_line $cases/metal2_baseband.wiring {*}$logs] code output
    regexp {([0-9.]+) ohm from the farthest slice to the pin} $output -> ohm
    list $code [expr {$ohm > 80}]
} -result {1 1}

test m_k {the longest m_k path} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    regexp {\| m_k \|[^\n]*\| ([0-9.]+) ohm end to end} $output -> ohm
    expr {$ohm > 7.2 && $ohm < 8.0}
} -result 1

test lo-line-drawn {the drawn LO lines stay under 3 ps} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    set spreads [regexp -all -inline {along the row[^\n]*\| ([0-9.]+) ps between slices} $output]
    set values [lmap {whole value} $spreads {set value}]
    list [llength $values] [expr {[wiring::max_of $values] < 3.0 && [wiring::min_of $values] > 1.5}]
} -result {4 1}

test lo-line-narrow {the earlier 0.5 um lines miss} -body {
    lassign [command_line $cases/narrow_lo_lines.wiring {*}$logs] code output
    list $code [regexp {4 of 4 budgets missed} $output]
} -result {1 1}

test lo-line-end-fed {a line fed at its end spreads about four times as far as from the middle} -body {
    lassign [command_line $cases/end_fed_lo_line.wiring {*}$logs] code output
    regexp {([0-9.]+) ps between slices} $output -> spread
    list $code [expr {$spread > 7}]
} -result {1 1}

# the input's feed, weighted by each segment's share of the current
test feed-one-segment {one segment carrying the whole current} -body {
    set records [list [dict create kind feed name one layer metal4 segments {{100 2.0 1}} budget 5]]
    lassign [wiring::budgets $records 1.0 50.0 5.0 125.0] rows misses
    regexp {([0-9.]+) ohm in series} [lindex $rows 0 7] -> ohm
    near $ohm [expr {[wiring::sheet metal4 125.0] * 100 / [wiring::effective metal4 2.0]}] 0.01
} -result 1

test feed-share {half the current through a segment counts a quarter} -body {
    set records [list [dict create kind feed name half layer metal4 segments {{100 2.0 0.5}} budget 5]]
    lassign [wiring::budgets $records 1.0 50.0 5.0 125.0] rows misses
    regexp {([0-9.]+) ohm in series} [lindex $rows 0 7] -> ohm
    near $ohm [expr {[wiring::sheet metal4 125.0] * 100 / [wiring::effective metal4 2.0] / 4}] 0.01
} -result 1

test feed-drawn {the drawn rf_in bar and columns} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    regexp {\| rf_in \|[^\n]*\| ([0-9.]+) ohm in series} $output -> ohm
    expr {$ohm > 0.6 && $ohm < 0.9}
} -result 1

test feed-narrow {the first drawing's 1.2 um bar misses} -body {
    lassign [command_line $cases/narrow_rf_in_bar.wiring {*}$logs] code output
    regexp {([0-9.]+) ohm in series} $output -> ohm
    list $code [expr {$ohm > 1.5}]
} -result {1 1}

# rails drawn wider over part of their length
test run-plain {a run at the rail's own width} -body {
    near [wiring::run_resistance metal5 125.0 15.0 0 100 {}] \
        [expr {[wiring::sheet metal5 125.0] * 100 / [wiring::effective metal5 15.0]}] 1e-9
} -result 1

test run-swapped {the same run from the other end} -body {
    near [wiring::run_resistance metal5 125.0 15.0 100 0 {}] [wiring::run_resistance metal5 125.0 15.0 0 100 {}] 1e-12
} -result 1

test run-widened {40 um of a 100 um run at 25 um} -body {
    set sheet [wiring::sheet metal5 125.0]
    set expected [expr {$sheet * (60 / [wiring::effective metal5 15.0] + 40 / [wiring::effective metal5 25.0])}]
    near [wiring::run_resistance metal5 125.0 15.0 0 100 {{25.0 20 60}}] $expected 1e-9
} -result 1

test run-narrower {a section narrower than the rail does not narrow it} -body {
    near [wiring::run_resistance metal5 125.0 15.0 0 100 {{5.0 0 100}}] [wiring::run_resistance metal5 125.0 15.0 0 100 {}] 1e-12
} -result 1

test widened-lead {one tap between a widened left lead and a plain right lead} -body {
    set records [list \
        [dict create kind widened name r layer metal5 width 30.0 from 0 to 50] \
        [dict create kind rail name r layer metal5 width 15.0 left 0 right 200 taps {100}]]
    lassign [wiring::budgets $records 1.0 50.0 5.0 125.0] rows misses
    set sheet [wiring::sheet metal5 125.0]
    set left [expr {$sheet * (50 / [wiring::effective metal5 30.0] + 50 / [wiring::effective metal5 15.0])}]
    set right [expr {$sheet * 100 / [wiring::effective metal5 15.0]}]
    regexp {([0-9.]+) mV to the worst tap} [lindex $rows 1 7] -> drop
    near $drop [expr {1e-3 * $left * $right / ($left + $right) * 1e3}] 0.006
} -result 1

test widened-after-rail {a widened record after its rail counts the same} -body {
    set widened [dict create kind widened name r layer metal5 width 30.0 from 0 to 50]
    set rail [dict create kind rail name r layer metal5 width 15.0 left 0 right 200 taps {100}]
    lassign [wiring::budgets [list $widened $rail] 1.0 50.0 5.0 125.0] first
    lassign [wiring::budgets [list $rail $widened] 1.0 50.0 5.0 125.0] second
    string equal [lindex $first 1 7] [lindex $second 0 7]
} -result 1

# a slice's path through the footer
proc footer_record {args} {
    set record [dict create kind footer name f rail r pad_width 2.0 pad_low 0 entry 10 \
        pad_via1 1e9 pad_via2 1e9 stripes 2 stripe_width 1.0 reach 0 \
        d_via1 1e9 d_via2 1e9 s_via1 1e9 s_via2 1e9 s_via3 1e9 s_via4 1e9]
    foreach {field value} $args {
        dict set record $field $value
    }
    return [list [dict create kind rail name r layer metal5 width 15.0 left 0 right 200 taps {100}] $record]
}

proc footer_figures {records} {
    lassign [wiring::budgets $records 1.0 50.0 5.0 125.0] rows misses
    regexp {([0-9.]+) mV in the pad, ([0-9.]+) mV along the D stripes, ([0-9.]+) mV up the S stripes, ([0-9.]+) mV from the pins} \
        [lindex $rows 1 7] -> pad spread up total
    list $pad $spread $up $total $misses
}

test footer-pad {1 mA up 10 um of a 2 um pad on metal3} -body {
    lassign [footer_figures [footer_record]] pad spread up
    list [near $pad [expr {[wiring::sheet metal3 125.0] * 10 / [wiring::effective metal3 2.0]}] 0.006] $spread $up
} -result {1 0.00 0.00}

test footer-spread {1 mA out 10 um along two 1 um stripes, half of it at the far end} -body {
    lassign [footer_figures [footer_record reach 10]] pad spread
    near $spread [expr {[wiring::sheet metal3 125.0] * 10 / (2 * [wiring::effective metal3 1.0]) / 2}] 0.006
} -result 1

test footer-cuts {1 mA through one via4 and ten via1} -body {
    lassign [footer_figures [footer_record s_via4 1 s_via1 10]] pad spread up
    near $up [expr {[wiring::cut via4 125.0] + [wiring::cut via1 125.0] / 10}] 0.006
} -result 1

test footer-total {the rail's worst drop and the slice's own path add up} -body {
    lassign [footer_figures [footer_record reach 10]] pad spread up total
    set rail [expr {[wiring::sheet metal5 125.0] * 100 / [wiring::effective metal5 15.0] / 2}]
    near $total [expr {$rail + $pad + $spread + $up}] 0.015
} -result 1

test footer-density {a single via4 cut carries more than its limit at 125 C} -body {
    lindex [footer_figures [footer_record s_via4 1]] 4
} -result 1

test footer-drawn {the drawn footer's path meets the 5 mV budget} -body {
    lassign [command_line $cases/array.wiring {*}$logs] code output
    regexp {vss footer path, each slice[^\n]* ([0-9.]+) mV from the pins} $output -> total
    regexp {\| vss strap \|[^\n]*\| ([0-9.]+) mV to the worst tap} $output -> strap
    list $code [expr {$total > 4.0 && $total < 5.0}] [expr {$strap > 3.5 && $strap < 4.0}]
} -result {0 1 1}

test footer-four-rows {the first footer drawing misses its budget} -body {
    lassign [command_line $cases/four_row_footer.wiring {*}$logs] code output
    regexp {([0-9.]+) mV from the pins} $output -> total
    list $code [expr {$total > 5.0}]
} -result {1 1}

foreach {name file pattern} {
    short-record short_record.wiring {*needs 4 fields*}
    unknown-record unknown_record.wiring {*unknown record strap*}
    pad-before-rail pad_before_rail.wiring {*comes before its rail*}
    no-via4 no_via4.wiring {*no via4 cut*}
    no-via4-strap no_via4_strap.wiring {*no via4 cut*}
    bad-segment bad_segment.wiring {*without length, width and share*}
    footer-before-rail footer_before_rail.wiring {*footer vgnd comes before its rail vss*}
    footer-no-via4 footer_no_via4.wiring {*has no via4 on its S stripes*}
    footer-short footer_short.wiring {*footer vgnd needs 15 fields*}
    widened-no-rail widened_no_rail.wiring {*vss is widened but has no rail*}
    widened-other-layer widened_other_layer.wiring {*widened on another layer*}
    missing-file absent.wiring {*couldn't open*}
} {
    test garbled-$name "$file fails" -body {
        command_line $cases/$file {*}$logs
    } -match glob -result [list 2 $pattern]
}

test no-log {no slice run fails} -body {
    command_line $cases/array.wiring
} -match glob -result {2 *usage*}

test no-kit {without PDK_ROOT the script fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set result [command_line $cases/array.wiring {*}$logs]
    set ::env(PDK_ROOT) $saved
    set result
} -match glob -result {2 *PDK_ROOT*}

cleanupTests
