#!/usr/bin/env tclsh
# Decoder through the stock ORFS flow on sky130hd, then its slack and route figures

proc read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Library corners of the flow and of the timing session, as config.mk names them
set corners {slow cold fast}

# Worst slack of each check at each corner, from the report that the timing session
# writes: a corner line, then for each check its header and one slack for each path group.
# Every non-blank line must be one of these.
proc parse_timing {text} {
    set slacks [dict create]
    set corner ""
    set check ""
    set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> name kind] && $name in $::corners} {
            set corner $name
            set check $kind
            if {[dict exists $slacks "$check $corner"]} {
                error "$check at $corner given twice"
            }
            dict set slacks "$check $corner" {}
        } elseif {[regexp "^(\\S+)\\s+($number)\$" $line -> group value]} {
            if {$corner eq ""} {
                error "slack before any corner: $line"
            }
            dict lappend slacks "$check $corner" $value
        } else {
            error "unparsed timing line: $line"
        }
    }
    foreach check {setup hold} {
        foreach corner $::corners {
            if {![dict exists $slacks "$check $corner"] || [dict get $slacks "$check $corner"] eq ""} {
                error "no $check slack at $corner"
            }
        }
    }
    return $slacks
}

# Worst slack of one check over every corner, or at one corner
proc worst_slack {slacks check {corner *}} {
    return [tcl::mathfunc::min {*}[concat {*}[dict values [dict filter $slacks key "$check $corner"]]]]
}

# Detailed-route violations are the router's last count. Antenna violations are the
# nets of the check_antennas run that follows detailed routing.
proc parse_route {text} {
    set routed [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.} $text]
    if {[llength $routed] == 0} {
        error "no detailed-route violation count"
    }
    set after [string last {[INFO DRT-0199]} $text]
    set antenna [regexp -all -inline {\[INFO ANT-0002\] Found ([0-9]+) net violations\.} \
        [string range $text $after end]]
    if {[llength $antenna] == 0} {
        error "no antenna check after detailed routing"
    }
    return [dict create route [lindex $routed end] antenna [lindex $antenna end]]
}

# The derate of the constraint file, as write_sdc gives it back in the flow's final
# constraints. Any other derate line, for one delay kind or one object, is refused rather
# than read, so the session never times with less than 5% either way.
proc check_derate {text} {
    set factors [dict create early {} late {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^set_timing_derate\M} $line]} {
            continue
        }
        if {![regexp {^set_timing_derate\s+-(early|late)\s+([0-9.]+)$} $line -> kind value]
            || ![string is double -strict $value]} {
            error "derate line not understood: $line"
        }
        dict lappend factors $kind $value
    }
    foreach {kind wanted} {early 0.95 late 1.05} {
        set values [dict get $factors $kind]
        if {[llength $values] != 1} {
            error "[llength $values] $kind derate lines in the final constraints, not one"
        }
        if {abs([lindex $values 0] - $wanted) > 1e-6} {
            error "$kind derate [lindex $values 0] in the final constraints, not $wanted"
        }
    }
}

# Input ports of the routed netlist, one name a bit as the final constraints give them
proc input_ports {text} {
    set ports {}
    foreach {- high low name} [regexp -all -inline -line \
            {^\s*input\s+(?:\[([0-9]+):([0-9]+)\]\s+)?(\w+)\s*;} $text] {
        if {$high eq ""} {
            lappend ports $name
            continue
        }
        for {set bit $high} {$bit >= $low} {incr bit -1} {
            lappend ports "$name\[$bit\]"
        }
    }
    if {[llength $ports] == 0} {
        error "no input ports in the routed netlist"
    }
    return $ports
}

# Every input but the clock must have exactly one input delay on clk and one driving cell in
# the final constraints, because an input missing from the constraint file is not timed at all.
proc check_inputs {text ports} {
    set lines [lmap line [split $text \n] {string trim $line}]
    foreach port $ports {
        if {$port eq "clk"} {
            continue
        }
        set target "\[get_ports {$port}\]"
        set delays 0
        set drivers 0
        foreach line $lines {
            if {[string range $line end-[expr {[string length $target] - 1}] end] ne $target} {
                continue
            }
            if {[string match {set_input_delay *} $line]
                && [string first {-clock [get_clocks {clk}]} $line] >= 0} {
                incr delays
            } elseif {[string match {set_driving_cell *} $line]} {
                incr drivers
            }
        }
        foreach {count kind} [list $delays "set_input_delay lines on clk" $drivers "set_driving_cell lines"] {
            if {$count != 1} {
                error "input $port: $count $kind in the final constraints, not one"
            }
        }
    }
}

# Timing session on the routed design, because the flow's own reports give only the
# worst of its corners
set timing_session {
define_corners @CORNERS@
@LIBERTY@
read_db @RESULTS@/6_final.odb
read_spef @RESULTS@/6_final.spef
read_sdc @RESULTS@/6_final.sdc
set report [open @REPORT@ w]
close $report
foreach corner {@CORNERS@} {
    foreach {check delay} {setup max hold min} {
        set report [open @REPORT@ a]
        puts $report "corner $corner $check"
        close $report
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> @REPORT@
    }
}
}

# A variable as config.mk and the platform set it, so the timing session reads the
# flow's own Liberty files
proc flow_variable {make name} {
    if {[catch {exec {*}$make -s print-$name 2>@1} output]} {
        error "cannot read $name from the flow: $output"
    }
    if {![regexp "^$name: (\\S+)\$" [string trim $output] -> value] || ![file isfile $value]} {
        error "$name is not one readable file: $output"
    }
    return $value
}

proc main {} {
    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set flow_dir [file dirname [file normalize [info script]]]
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # stock flow, one core
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=1]
    if {[catch {exec {*}$make >& $log}]} {
        error "ORFS failed, see $log"
    }

    set results [file join $work results sky130hd temra_decoder base]
    set logs [file join $work logs sky130hd temra_decoder base]
    foreach name {6_final.odb 6_final.spef 6_final.sdc 6_final.v} {
        if {![file isfile [file join $results $name]]} {
            error "flow wrote no $name"
        }
    }

    # the derate that the session will read, and every input timed
    set constraints [read_report [file join $results 6_final.sdc]]
    check_derate $constraints
    check_inputs $constraints [input_ports [read_report [file join $results 6_final.v]]]

    # worst slack at each corner on the routed design
    set timing [file join $work timing.rpt]
    set session [file join $work timing.tcl]
    set liberty {}
    set libraries {}
    foreach corner $::corners {
        set library [flow_variable $make [string toupper $corner]_LIB_FILES]
        lappend liberty "read_liberty -corner $corner $library"
        lappend libraries $corner [file rootname [file tail $library]]
    }
    set channel [open $session w]
    puts $channel [string map [list @CORNERS@ $::corners @LIBERTY@ [join $liberty \n] \
        @RESULTS@ $results @REPORT@ $timing] $::timing_session]
    close $channel
    if {[catch {exec openroad -exit -no_init -threads 1 $session >& [file join $work timing.log]}]} {
        error "timing session failed, see [file join $work timing.log]"
    }
    set slacks [parse_timing [read_report $timing]]
    set route [parse_route [read_report [file join $logs 5_2_route.log]]]

    foreach {corner library} $libraries {
        puts [format "%-5s %-30s setup %7.3f ns  hold %7.3f ns" $corner $library \
            [worst_slack $slacks setup $corner] [worst_slack $slacks hold $corner]]
    }
    puts "setup_slack_ns = [worst_slack $slacks setup]"
    puts "hold_slack_ns = [worst_slack $slacks hold]"
    puts "route_violations = [expr {[dict get $route route] + [dict get $route antenna]}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
