# Temra measurement: ngspice tables

# Reads a wrdata file written with wr_singlescale and wr_vecnames: a header of column names,
# the first being the scale (time for a transient, frequency for ac and noise), then one row a
# point. Columns named with a leading "?" are optional. Returns a dict with file, scale (its
# values) and columns (name to list of values).
proc temra::measure::read_table {file scale names} {
    if {![file isfile $file]} {
        fail "cannot read $file: no such file"
    }
    if {[catch {open $file r} channel]} {
        fail "cannot read $file: $channel"
    }
    try {
        if {[gets $channel header] < 0 || [string trim $header] eq ""} {
            fail "$file line 1: no header line (write with wr_vecnames and wr_singlescale)"
        }
        set header [string tolower [regexp -all -inline {\S+} $header]]
        if {[lindex $header 0] ne $scale} {
            fail "$file line 1: the header must start with '$scale', found '[lindex $header 0]'"
        }
        set width [llength $header]

        # wanted columns
        set wanted {}
        foreach name $names {
            set optional [string match {\?*} $name]
            set name [string tolower [string trimleft $name ?]]
            set index [lsearch -exact $header $name]
            if {$index < 0} {
                if {$optional} continue
                fail "$file: missing column $name"
            }
            dict set wanted $name $index
            set values($name) {}
        }

        # rows
        set points {}
        set line_number 1
        while {[gets $channel line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} count] || $count != $width} {
                fail "$file line $line_number: expected $width fields as in the header"
            }
            lappend points [number [lindex $line 0] "$file line $line_number" $scale]
            dict for {name index} $wanted {
                lappend values($name) [number [lindex $line $index] "$file line $line_number" $name]
            }
        }
    } finally {
        close $channel
    }
    if {[llength $points] == 0} {
        fail "$file: no rows after the header"
    }

    set columns {}
    foreach name [dict keys $wanted] {
        dict set columns $name $values($name)
    }
    return [dict create file $file scale $points columns $columns]
}

# A transient table on a uniform step (linearize before wrdata). Returns a dict with file,
# start, step, count and columns.
proc temra::measure::read_wave {file names} {
    set table [read_table $file time $names]
    set times [dict get $table scale]

    # uniform step
    set count [llength $times]
    if {$count < 2} {
        fail "$file: fewer than two time points"
    }
    set start [lindex $times 0]
    set step [expr {double([lindex $times end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        fail "$file: time does not increase"
    }
    set index 0
    foreach time $times {
        set expected [expr {$start + $index * $step}]
        if {abs($time - $expected) > 1e-3 * $step + 1e-8 * abs($time)} {
            fail "$file line [expr {$index + 2}]: time $time is off the uniform step of\
                [format %.6g $step] s (run linearize before wrdata)"
        }
        incr index
    }
    return [dict create file $file start $start step $step count $count \
        columns [dict get $table columns]]
}

# A finite number as a double. Tcl takes nan and inf for numbers, and ngspice can write them
# after a failed step, so both are refused here.
proc temra::measure::number {text where name} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || abs($value) > 1e300} {
        fail "$where: garbled number '$text' in column $name"
    }
    return $value
}

proc temra::measure::column {wave name} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} {
        fail "[dict get $wave file]: missing column $name"
    }
    return [dict get $columns $name]
}

# Means of a column over every run of period samples, the first over samples 0 to period - 1.
proc temra::measure::period_means {wave name period} {
    set sums [list 0.0]
    set sum 0.0
    foreach value [column $wave $name] {
        set sum [expr {$sum + $value}]
        lappend sums $sum
    }
    set means {}
    for {set i $period} {$i < [llength $sums]} {incr i} {
        lappend means [expr {([lindex $sums $i] - [lindex $sums [expr {$i - $period}]]) / $period}]
    }
    return $means
}

proc temra::measure::has_column {wave name} {
    return [dict exists [dict get $wave columns] $name]
}

proc temra::measure::ns {wave index} {
    return [format %.3f [expr {([dict get $wave start] + $index * [dict get $wave step]) * 1e9}]]
}
