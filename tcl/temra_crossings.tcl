#!/usr/bin/env tclsh
# Temra table of the crossed corners, from the output of signoff sim

package require Tcl 8.6

namespace eval temra::crossings {}

proc temra::crossings::fail {message} {
    return -code error -errorcode {TEMRA CROSSINGS} $message
}

proc temra::crossings::read_text {path} {
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a configuration

# Reads the [[spec]] rows of a signoff configuration and of the files it includes, keeping
# name, figure, corners and samples. Only those four keys are parsed, as basic strings, arrays
# of them or integers, and every other key is passed over.
proc temra::crossings::rows {config {root .} {seen {}}} {
    set path [file join $root $config]
    if {[file normalize $path] in $seen} {
        fail "$config includes itself"
    }
    lappend seen [file normalize $path]
    set rows {}
    set table {}
    set number 0
    set current {}
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]} $line -> table]} {
            if {$current ne ""} {
                lappend rows [finish_row $current $config]
            }
            set current [expr {$table eq "spec" ? [dict create line $number] : ""}]
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]} $line -> table]} {
            if {$current ne ""} {
                lappend rows [finish_row $current $config]
            }
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue

        if {$table eq "" && $key eq "include"} {
            foreach name [strings [strip_comment $value] "$config line $number"] {
                lappend rows {*}[rows $name $root $seen]
            }
        } elseif {$current ne "" && $key in {name figure}} {
            dict set current $key [lindex [strings [strip_comment $value] "$config line $number" 1] 0]
        } elseif {$current ne "" && $key eq "corners"} {
            dict set current corners [strings [strip_comment $value] "$config line $number"]
        } elseif {$current ne "" && $key eq "at"} {
            dict set current at [points [strip_comment $value] "$config line $number"]
        } elseif {$current ne "" && $key eq "samples"} {
            set value [strip_comment $value]
            if {![string is integer -strict $value]} {
                fail "$config line $number: samples is not an integer: $value"
            }
            dict set current samples $value
        }
    }
    if {$current ne ""} {
        lappend rows [finish_row $current $config]
    }
    return $rows
}

proc temra::crossings::finish_row {row config} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            fail "$config: the \[\[spec\]\] row at line [dict get $row line] has no $key"
        }
    }
    if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
        fail "$config: row [dict get $row name] has no figure of the form BENCH.NAME"
    }
    return [dict merge {corners {} samples 0 at {}} $row [dict create bench $bench quantity $figure]]
}

# A row's own point, at = {vdd = 1.62}, as the changes signoff prints after the corner
# (vdd=1.62). A row whose at holds a list (the S11 frequencies) sweeps the bench's own
# points, which make tells the run with --at, so it has no point of its own and gives "".
proc temra::crossings::points {value place} {
    if {![regexp {^\{(.*)\}$} $value -> body]} {
        fail "$place: at is not an inline table: $value"
    }
    if {[string first \[ $body] >= 0} {
        return ""
    }
    set changes {}
    foreach pair [split $body ,] {
        if {![regexp {^\s*(\w+)\s*=\s*"?([^\s",\[\]]+)"?\s*$} $pair -> key item]} {
            fail "$place: unreadable or listed value in at: $pair"
        }
        lappend changes "$key=$item"
    }
    return [join $changes " "]
}

# A comment is cut after any closing quote or bracket, so a # inside a string stays.
proc temra::crossings::strip_comment {value} {
    set value [string trim $value]
    set start 0
    switch -- [string index $value 0] {
        \" {set start [string first \" $value 1]}
        \[ {set start [string first \] $value 1]}
    }
    set hash [string first # $value [expr {max($start, 0)}]]
    if {$hash >= 0} {
        set value [string range $value 0 [expr {$hash - 1}]]
    }
    return [string trim $value]
}

# A basic string or an array of them, as a Tcl list.
proc temra::crossings::strings {value place {single 0}} {
    if {[regexp {^"([^"\\]*)"$} $value -> text]} {
        return [list $text]
    }
    if {!$single && [regexp {^\[(.*)\]$} $value -> inside]} {
        set result {}
        foreach item [split $inside ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^"([^"\\]*)"$} $item -> text]} {
                fail "$place: '$item' is not a plain string"
            }
            lappend result $text
        }
        return $result
    }
    fail "$place: '$value' is not a plain string[expr {$single ? {} : { or an array of them}}]"
}

# Output of one signoff sim run

# Parses what signoff sim printed for one bench at one corner: the figure line, the row lines
# and the closing line. Returns a dict of bench, corner, changes (the point's settings after
# the corner), figures (name to printed value), fault (the run's failure, or empty) and rows
# (name to a dict of status, value, limits and where, or of status and fault).
proc temra::crossings::read_log {path} {
    set run [dict create file $path figures {} rows {} fault {} closed 0 variants {}]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set place "$path line $number"
        if {[string trim $line] eq ""} continue
        if {[dict get $run closed]} {
            fail "$place: text after the closing line: $line"
        }

        if {[string match "Not a sign-off. *" $line]} {
            dict set run closed 1
        } elseif {[regexp {^row (\w[\w.+-]*), ([^:]+): (.*)$} $line -> name status rest]} {
            if {[dict exists $run rows $name]} {
                fail "$place: row $name is printed twice"
            }
            dict set run rows $name [row_line $status $rest $place]
        } elseif {[regexp {^(\w+) (\S+)((?: [\w.]+=\S+)*): (.*)$} $line -> bench corner changes summary]} {
            # A row with its own point (at = ...) prints a second line with more changes.
            if {[dict exists $run bench]} {
                set base [dict get $run changes]
                set changes [string trim $changes]
                if {$bench ne [dict get $run bench] || $corner ne [dict get $run corner]
                        || $changes eq $base || [string range $changes 0 [expr {[string length $base] - 1}]] ne $base} {
                    fail "$place: a second figure line of another bench, corner or the same point; a log must hold one bench at one corner"
                }
                set extra [string trim [string range $changes [string length $base] end]]
                if {[dict exists $run variants $extra]} {
                    fail "$place: the point $extra is printed twice"
                }
                set figures [figure_line $summary $place]
                dict set run variants $extra [expr {$figures eq "fault" ? [dict create fault $summary] : [dict create figures $figures]}]
                continue
            }
            dict set run bench $bench
            dict set run corner $corner
            dict set run changes [string trim $changes]
            set figures [figure_line $summary $place]
            if {$figures eq "fault"} {
                dict set run fault $summary
            } else {
                dict set run figures $figures
            }
        } else {
            fail "$place: unparsed line: $line"
        }
    }
    if {![dict get $run closed]} {
        fail "$path: no closing line 'Not a sign-off. ...', so the run did not finish"
    }
    if {![dict exists $run bench]} {
        fail "$path: no figure line 'BENCH CORNER: ...'"
    }
    return $run
}

# name=value pairs, or the word fault when the summary is a failure message. Anything that
# starts as a figure list must be one all through.
proc temra::crossings::figure_line {summary place} {
    if {![regexp {^\w+=} $summary]} {
        return fault
    }
    set figures {}
    foreach pair [split $summary ,] {
        set pair [string trim $pair]
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value]
                || ($value ne "none" && ![string is double -strict $value])} {
            fail "$place: unparsed figure '$pair'"
        }
        if {[dict exists $figures $name]} {
            fail "$place: figure $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc temra::crossings::row_line {status rest place} {
    if {$status eq "not measured"} {
        return [dict create status failed fault $rest]
    }
    if {![regexp {^(met|missed)(?: on the schematic)?$} $status -> word]} {
        fail "$place: unknown status '$status'"
    }
    if {![regexp {^(\S+)(?: [^(]*?)? \((at (?:least|most) [^)]*)\) at (.+)$} $rest -> value limits where]
            || ![string is double -strict $value]} {
        fail "$place: unparsed row result: $rest"
    }
    return [dict create status $word value $value limits $limits where $where]
}

# Table

# A row's printed value must agree with its figure. A row that the specification holds at
# other corners only is recorded here, not judged. Returns the verdict and the limit's words.
proc temra::crossings::verdict {run row result name value corner} {
    if {[format %.5g [dict get $result value]] ne [format %.5g $value]} {
        fail "[dict get $run file]: row [dict get $row name] reads [dict get $result value], but $name = $value"
    }
    set limit [dict get $result limits]
    if {[llength [dict get $row corners]] && $corner ni [dict get $row corners]} {
        return [list recorded "$limit, at [join [dict get $row corners] {, }] only"]
    }
    return [list [dict get $result status] $limit]
}

# Builds the table from the logs of the given benches at the given corners. Every pair must
# have exactly one log. Returns a dict of table (the Markdown lines), notes, and counts of
# each verdict.
proc temra::crossings::table {config logs corners benches} {
    set rows [rows $config]
    set runs {}
    foreach path $logs {
        set run [read_log $path]
        set key [list [dict get $run corner] [dict get $run bench]]
        if {[dict get $run corner] ni $corners || [dict get $run bench] ni $benches} {
            fail "$path: [dict get $run bench] at [dict get $run corner] was not asked for"
        }
        if {[dict exists $runs $key]} {
            fail "$path: a second log of [dict get $run bench] at [dict get $run corner]"
        }
        dict set runs $key $run
    }
    foreach corner $corners {
        foreach bench $benches {
            if {![dict exists $runs [list $corner $bench]]} {
                fail "no log of $bench at $corner"
            }
        }
    }

    # rows of each bench, then every other figure
    set lines [list "| Figure | Limit | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
    set notes {}
    set counts [dict create met 0 missed 0 failed 0 recorded 0]
    foreach bench $benches {
        set held {}
        set pointed {}
        foreach row $rows {
            if {[dict get $row bench] ne $bench || [dict get $row samples] != 0} continue
            if {[dict get $row at] eq ""} {
                dict set held [dict get $row quantity] $row
            } else {
                lappend pointed $row
            }
        }
        set row_names [lmap row [concat [dict values $held] $pointed] {dict get $row name}]
        set names [dict keys $held]
        set changes [dict get $runs [list [lindex $corners 0] $bench] changes]
        foreach corner $corners {
            set run [dict get $runs [list $corner $bench]]
            if {[dict get $run changes] ne $changes} {
                fail "[dict get $run file]: $bench ran with '[dict get $run changes]', elsewhere with '$changes'"
            }
            foreach name [dict keys [dict get $run figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
            foreach name [dict keys [dict get $run rows]] {
                if {$name ni $row_names} {
                    fail "[dict get $run file]: row $name is not a row of $bench in $config"
                }
            }
        }

        foreach name $names {
            set limit [expr {[dict exists $held $name] ? "not printed" : "none"}]
            set cells {}
            foreach corner $corners {
                set run [dict get $runs [list $corner $bench]]
                if {[dict get $run fault] ne ""} {
                    lappend cells "run failed"
                    if {[dict exists $held $name]} {
                        dict incr counts failed
                    }
                    continue
                }
                set value [expr {[dict exists $run figures $name] ? [dict get $run figures $name] : ""}]
                if {![dict exists $held $name]} {
                    lappend cells [expr {$value eq "" ? "not printed" : $value}]
                    continue
                }

                set row [dict get $held $name]
                set row_name [dict get $row name]
                if {![dict exists $run rows $row_name]} {
                    fail "[dict get $run file]: no line for row $row_name"
                }
                set result [dict get $run rows $row_name]
                if {[dict get $result status] eq "failed"} {
                    lappend cells "not measured"
                    lappend notes "$bench.$name at $corner was not measured: [dict get $result fault]"
                    dict incr counts failed
                    continue
                }
                if {$value eq "" || $value eq "none"} {
                    fail "[dict get $run file]: row $row_name has a result but $name is not printed"
                }
                if {[lindex [dict get $result where] 0] ne $corner} {
                    fail "[dict get $run file]: row $row_name is at [dict get $result where], not at $corner"
                }
                lassign [verdict $run $row $result $name $value $corner] verdict limit
                dict incr counts $verdict
                lappend cells "$value $verdict"
                if {$verdict eq "missed"} {
                    lappend notes "$bench.$name missed at $corner: $value against $limit"
                }
            }
            set label "$bench.$name[expr {$changes eq {} ? {} : " ($changes)"}]"
            lappend lines "| $label | $limit | [join $cells { | }] |"
        }

        # rows at their own point, from the second figure line
        foreach row $pointed {
            set point [dict get $row at]
            set name [dict get $row quantity]
            set row_name [dict get $row name]
            set limit "not printed"
            set cells {}
            foreach corner $corners {
                set run [dict get $runs [list $corner $bench]]
                if {[dict get $run fault] ne "" || ![dict exists $run variants $point]
                        || [dict exists $run variants $point fault]} {
                    lappend cells "run failed"
                    dict incr counts failed
                    continue
                }
                set figures [dict get $run variants $point figures]
                if {![dict exists $figures $name] || ![dict exists $run rows $row_name]} {
                    fail "[dict get $run file]: no $name or no line for row $row_name at $point"
                }
                set value [dict get $figures $name]
                set result [dict get $run rows $row_name]
                if {[dict get $result status] eq "failed"} {
                    lappend cells "not measured"
                    dict incr counts failed
                    continue
                }
                if {[dict get $result where] ne "$corner $point"} {
                    fail "[dict get $run file]: row $row_name is at [dict get $result where], not at $corner $point"
                }
                lassign [verdict $run $row $result $name $value $corner] verdict limit
                dict incr counts $verdict
                lappend cells "$value $verdict"
                if {$verdict eq "missed"} {
                    lappend notes "$bench.$name ($point) missed at $corner: $value against $limit"
                }
            }
            set label "$bench.$name ([string trim "$changes $point"])"
            lappend lines "| $label | $limit | [join $cells { | }] |"
        }
    }

    foreach corner $corners {
        foreach bench $benches {
            set run [dict get $runs [list $corner $bench]]
            if {[dict get $run fault] ne ""} {
                lappend notes "$bench at $corner failed: [dict get $run fault]"
            }
        }
    }
    return [dict create table $lines notes $notes counts $counts]
}

# Command line

proc temra::crossings::main {arguments} {
    set usage "usage: temra_crossings.tcl CONFIG --corners A,B,... --benches X,Y,... LOG ..."
    set corners {}
    set benches {}
    set logs {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --corners - --benches {
                if {![llength $arguments]} {
                    fail "option $word has no value"
                }
                set arguments [lassign $arguments value]
                set [string range $word 2 end] [split $value ,]
            }
            default {
                if {[string match --* $word]} {
                    fail "unknown option $word; $usage"
                }
                lappend logs $word
            }
        }
    }
    set logs [lassign $logs config]
    if {$config eq "" || ![llength $corners] || ![llength $benches] || ![llength $logs]} {
        fail $usage
    }

    set result [table $config $logs $corners $benches]
    puts [join [dict get $result table] \n]
    puts ""
    foreach note [dict get $result notes] {
        puts "- $note"
    }
    set counts [dict get $result counts]
    puts "Verdicts: [join [lmap word {met missed failed recorded} {string cat [dict get $counts $word] { } $word}] {, }]"
    return [expr {[dict get $counts missed] + [dict get $counts failed] > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {temra::crossings::main $::argv} status]} {
        puts stderr "Error: $status"
        exit 2
    }
    exit $status
}
