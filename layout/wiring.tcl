# Wiring budgets of the drawn array, worked from the drawing's own dimensions

namespace eval wiring {
    # The kit's wire and via resistances at the hot corner (res high), and
    # their temperature coefficients about 30 C
    variable corner_file rescap/res_high__cap_high.spice
    variable coefficient_file continuous/models_resistors.spice
    variable kit_names {
        metal1 {rm1 tol_m1 tc1sky130_fd_pr__res_generic_m1 tc2sky130_fd_pr__res_generic_m1}
        metal2 {rm2 tol_m2 tc1sky130_fd_pr__res_generic_m2 tc2sky130_fd_pr__res_generic_m2}
        metal3 {rm3 tol_m3 tc1sky130_fd_pr__res_generic_m3 tc2sky130_fd_pr__res_generic_m3}
        metal4 {rm4 tol_m4 tc1sky130_fd_pr__res_generic_m4 tc2sky130_fd_pr__res_generic_m4}
        metal5 {rm5 tol_m5 tc1sky130_fd_pr__res_generic_m5 tc2sky130_fd_pr__res_generic_m5}
        via1 {rcvia {} tc1rvia tc2rvia}
        via2 {rcvia2 {} tc1rvia2 tc2rvia2}
        via3 {rcvia3 {} tc1rvia3 tc2rvia3}
        via4 {rcvia4 {} tc1rvia4 tc2rvia4}
    }
    variable kit {}

    # DC limits of the kit's tech LEF at 90 C, mA/um of width or mA a cut
    variable limit_data {
        metal1 2.8 metal2 2.8 metal3 6.8 metal4 6.8 metal5 10.17
        via1 0.29 via2 0.48 via3 0.48 via4 2.49
    }

    # Cuts that Magic writes in a via area (cifoutput squares-grid: border, size, spacing)
    variable square_data {
        via1 {0.055 0.15 0.17}
        via2 {0.04 0.2 0.2}
        via3 {0.06 0.2 0.2}
        via4 {0.19 0.8 0.8}
    }

    # area and fringe capacitance to substrate, aF/um^2 and aF/um (Magic's sky130A.tech)
    variable capacitance_data {
        metal1 {25.78 40.57}
        metal2 {17.5 37.76}
        metal3 {12.37 40.99}
        metal4 {8.42 36.68}
    }

    # sidewall coupling between parallel wires, aF/um of length over (spacing + offset um)
    variable sidewall_data {
        metal2 {50 0.3}
    }

    # Black's equation with n = 2 and Ea = 0.9 eV for aluminium, used to carry the
    # limits from 90 C to the hot corner
    variable activation_ev 0.9
    variable boltzmann_ev 8.617e-5
}

# Parameters of the form "name = value" or "+ name=value" in the kit's files
proc wiring::read_kit {root} {
    variable kit
    variable corner_file
    variable coefficient_file
    set values {}
    foreach name [list $corner_file $coefficient_file] {
        set path [file join $root $name]
        if {![file readable $path]} {
            error "wiring: cannot read $path"
        }
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {[regexp {^\s*(?:\.param|\+)\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)u?\s*$} $line -> key value]} {
                dict set values $key $value
            }
        }
        close $file
    }
    set kit $values
}

proc wiring::kit_value {key} {
    variable kit
    if {![dict exists $kit $key]} {
        error "wiring: the kit gives no $key"
    }
    return [dict get $kit $key]
}

proc wiring::lookup {table key} {
    if {![dict exists $table $key]} {
        error "wiring: no data for $key"
    }
    return [dict get $table $key]
}

proc wiring::scale {temp coefficients} {
    lassign $coefficients value tc1 tc2
    set delta [expr {$temp - 30.0}]
    return [expr {$value * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

proc wiring::coefficients {layer} {
    variable kit_names
    lassign [lookup $kit_names $layer] value tolerance tc1 tc2
    return [list [kit_value $value] [kit_value $tc1] [kit_value $tc2]]
}

proc wiring::sheet {layer temp} {
    return [scale $temp [coefficients $layer]]
}

proc wiring::cut {via temp} {
    return [scale $temp [coefficients $via]]
}

# drawn width less the kit's width tolerance at the corner (tol is negative when narrower)
proc wiring::effective {layer width} {
    variable kit_names
    set tolerance [lindex [lookup $kit_names $layer] 1]
    return [expr {$width + [kit_value $tolerance]}]
}

proc wiring::derate {temp} {
    variable activation_ev
    variable boltzmann_ev
    set reference [expr {90.0 + 273.15}]
    set hot [expr {$temp + 273.15}]
    return [expr {exp(-$activation_ev / (2 * $boltzmann_ev) * (1 / $reference - 1 / $hot))}]
}

proc wiring::limit {layer temp} {
    variable limit_data
    return [expr {[lookup $limit_data $layer] * [derate $temp]}]
}

proc wiring::cuts {via width height} {
    variable square_data
    lassign [lookup $square_data $via] border size spacing
    set count 1
    foreach side [list $width $height] {
        set n [expr {int(floor(($side - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
        set count [expr {$count * max($n, 0)}]
    }
    return $count
}

# Resistance of a rail from x = a to x = b, where each section (width, from,
# to) is drawn wider than the rail's own width
proc wiring::run_resistance {layer temp width a b sections} {
    if {$a > $b} {
        lassign [list $a $b] b a
    }
    set cuts [list $a $b]
    foreach section $sections {
        lassign $section wide from to
        foreach x [list $from $to] {
            if {$x > $a && $x < $b} {
                lappend cuts $x
            }
        }
    }
    set cuts [lsort -real -unique $cuts]
    set rsq [sheet $layer $temp]
    set total 0.0
    for {set k 1} {$k < [llength $cuts]} {incr k} {
        set from [lindex $cuts [expr {$k - 1}]]
        set to [lindex $cuts $k]
        set middle [expr {($from + $to) / 2}]
        set drawn $width
        foreach section $sections {
            lassign $section wide start end
            if {$middle > $start && $middle < $end && $wide > $drawn} {
                set drawn $wide
            }
        }
        set total [expr {$total + $rsq * ($to - $from) / [effective $layer $drawn]}]
    }
    return $total
}

# Node drops of a chain of taps, each drawing current, fed at both ends from
# pins held at the rail's voltage. Resistances: pin to first tap, tap to tap,
# last tap to pin.
proc wiring::ladder {left between right currents} {
    set n [llength $currents]
    if {$n == 0 || [llength $between] != $n - 1} {
        error "wiring: ladder needs one resistance between each pair of taps"
    }
    set resistances [list $left {*}$between $right]
    foreach r $resistances {
        if {!($r > 0)} {
            error "wiring: ladder resistance $r is not positive"
        }
    }

    # tridiagonal conductance matrix, solved by elimination
    set diagonal {}
    set upper {}
    set lower {}
    for {set k 0} {$k < $n} {incr k} {
        set ga [expr {1.0 / [lindex $resistances $k]}]
        set gb [expr {1.0 / [lindex $resistances [expr {$k + 1}]]}]
        lappend diagonal [expr {$ga + $gb}]
        lappend upper [expr {-$gb}]
        lappend lower [expr {-$ga}]
    }
    set rhs $currents
    for {set k 1} {$k < $n} {incr k} {
        set factor [expr {[lindex $lower $k] / [lindex $diagonal [expr {$k - 1}]]}]
        lset diagonal $k [expr {[lindex $diagonal $k] - $factor * [lindex $upper [expr {$k - 1}]]}]
        lset rhs $k [expr {[lindex $rhs $k] - $factor * [lindex $rhs [expr {$k - 1}]]}]
    }
    set drops [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        if {$k < $n - 1} {
            set sum [expr {$sum - [lindex $upper $k] * [lindex $drops [expr {$k + 1}]]}]
        }
        lset drops $k [expr {$sum / [lindex $diagonal $k]}]
    }
    return $drops
}

# Elmore delay to each tap of a chain fed at one end: the feed resistance to
# the first tap, then the resistance between taps, with a load at every tap
proc wiring::elmore {feed between loads} {
    set n [llength $loads]
    if {$n == 0 || [llength $between] != $n - 1} {
        error "wiring: elmore needs one resistance between each pair of taps"
    }
    set resistances [list $feed {*}$between]
    set delays {}
    set delay 0.0
    for {set k 0} {$k < $n} {incr k} {
        set downstream 0.0
        foreach load [lrange $loads $k end] {
            set downstream [expr {$downstream + $load}]
        }
        set delay [expr {$delay + [lindex $resistances $k] * $downstream}]
        lappend delays $delay
    }
    return $delays
}

proc wiring::max_of {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc wiring::min_of {values} {
    set best [lindex $values 0]
    foreach value $values {
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

# Records written by the drawing script, one a line
proc wiring::read_records {path} {
    set fields {
        rail {layer width left right taps}
        pad {rail width low high via_low via_high via1 via2 via3 via4}
        gate_bus {layer width feed taps}
        exit {layer width path length}
        strapped {layer width right taps via2 via3 via4 budget}
        signal {layer width length budget}
        feed {layer segments budget}
        lo_line {layer width feed taps spacing riser}
        widened {layer width from to}
        footer {rail pad_width pad_low entry pad_via1 pad_via2 stripes stripe_width reach d_via1 d_via2 s_via1 s_via2 s_via3 s_via4}
    }
    set file [open $path]
    set records {}
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            close $file
            error "wiring: $path:$number: unreadable line"
        }
        set kind [lindex $line 0]
        set name [lindex $line 1]
        if {![dict exists $fields $kind]} {
            close $file
            error "wiring: $path:$number: unknown record $kind"
        }
        set names [dict get $fields $kind]
        set values [lrange $line 2 end]
        if {[llength $values] != [llength $names]} {
            close $file
            error "wiring: $path:$number: $kind $name needs [llength $names] fields"
        }
        set record [dict create kind $kind name $name]
        foreach field $names value $values {
            dict set record $field $value
        }
        lappend records $record
    }
    close $file
    return $records
}

# Slice figures from the runs of layout/slice_load.sp: the largest supply
# current, gate load and mixer gate load over the corners
proc wiring::read_slice_logs {paths} {
    if {[llength $paths] == 0} {
        error "wiring: no slice run given"
    }
    set currents {}
    set loads {}
    set mixers {}
    foreach path $paths {
        set file [open $path]
        set text [read $file]
        close $file
        if {![regexp {slice supply_ma ([0-9.eE+-]+)} $text -> current]
            || ![regexp {load_ff_1.5GHz ([0-9.eE+-]+)} $text -> load]
            || ![regexp {mixer_gate_ff_1.2GHz ([0-9.eE+-]+)} $text -> mixer]
            || ![string is double -strict $current] || ![string is double -strict $load]
            || ![string is double -strict $mixer]} {
            error "wiring: $path holds no slice figures"
        }
        lappend currents $current
        lappend loads $load
        lappend mixers $mixer
    }
    return [list [max_of $currents] [max_of $loads] [max_of $mixers]]
}

proc wiring::fmt {value {digits 2}} {
    return [format "%.${digits}f" $value]
}

# The table and the verdict of every budget; returns a list of rows and a miss count
proc wiring::budgets {records current_ma load_ff mixer_ff temp} {
    set rows {}
    set misses 0
    set rails {}
    set widened {}
    foreach record $records {
        switch [dict get $record kind] {
            rail {
                dict set rails [dict get $record name] $record
            }
            widened {
                dict lappend widened [dict get $record name] $record
            }
        }
    }
    dict for {name sections} $widened {
        if {![dict exists $rails $name]} {
            error "wiring: $name is widened but has no rail"
        }
        foreach section $sections {
            if {[dict get $section layer] ne [dict get $rails $name layer]} {
                error "wiring: $name is widened on another layer"
            }
            if {!([dict get $section to] > [dict get $section from])} {
                error "wiring: $name is widened over no length"
            }
        }
    }

    foreach record $records {
        set name [dict get $record name]
        switch [dict get $record kind] {
            rail {
                set layer [dict get $record layer]
                set width [dict get $record width]
                set taps [dict get $record taps]
                set rsq [sheet $layer $temp]
                set weff [effective $layer $width]
                set sections {}
                if {[dict exists $widened $name]} {
                    foreach section [dict get $widened $name] {
                        lappend sections [list [dict get $section width] [dict get $section from] [dict get $section to]]
                    }
                }
                set between {}
                for {set k 1} {$k < [llength $taps]} {incr k} {
                    lappend between [run_resistance $layer $temp $width [lindex $taps [expr {$k - 1}]] [lindex $taps $k] $sections]
                }
                set left [run_resistance $layer $temp $width [dict get $record left] [lindex $taps 0] $sections]
                set right [run_resistance $layer $temp $width [lindex $taps end] [dict get $record right] $sections]
                set current [expr {$current_ma * 1e-3}]
                set drops [ladder $left $between $right [lrepeat [llength $taps] $current]]
                dict set rails $name drops $drops
                set feed_left [expr {[lindex $drops 0] / $left}]
                set feed_right [expr {[lindex $drops end] / $right}]
                set strap_current [expr {max($feed_left, $feed_right) * 1e3}]
                set density [expr {$strap_current / $weff}]
                set allowed [limit $layer $temp]
                lappend rows [list "$name strap" $layer [fmt $width 1] \
                    [fmt [expr {[dict get $record right] - [dict get $record left]}] 1] \
                    [fmt [expr {([dict get $record right] - [dict get $record left]) / $width}] 1] \
                    [fmt [expr {$rsq * 1e3}] 1] [fmt $strap_current] \
                    "[fmt [expr {[max_of $drops] * 1e3}]] mV to the worst tap" \
                    "[fmt $density] of [fmt $allowed] mA/um"]
                if {$density > $allowed} {
                    incr misses
                }
            }
            pad {
                set rail [dict get $record rail]
                if {![dict exists $rails $rail drops]} {
                    error "wiring: pad $name comes before its rail $rail"
                }
                set width [dict get $record width]
                set current $current_ma
                set run [expr {max([dict get $record high] - [dict get $record via_high], [dict get $record via_low] - [dict get $record low], 0.0)}]
                set resistance [expr {[sheet metal4 $temp] * $run / [effective metal4 $width]}]
                set density_worst 0.0
                set note {}
                foreach layer {metal1 metal2 metal3 metal4} {
                    set ratio [expr {$current / [effective $layer $width] / [limit $layer $temp]}]
                    set density_worst [expr {max($density_worst, $ratio)}]
                }
                foreach via {via1 via2 via3 via4} {
                    set count [dict get $record $via]
                    if {$count < 1} {
                        error "wiring: pad $name has no $via cut"
                    }
                    set resistance [expr {$resistance + [cut $via $temp] / $count}]
                    set ratio [expr {$current / $count / [limit $via $temp]}]
                    set density_worst [expr {max($density_worst, $ratio)}]
                    lappend note "$count $via"
                }
                set local [expr {$resistance * $current}]
                set total [expr {[max_of [dict get $rails $rail drops]] * 1e3 + $local}]
                lappend rows [list "$rail pad, each slice" "metal1 to metal4, [join $note {, }]" [fmt $width 2] \
                    [fmt [expr {[dict get $record high] - [dict get $record low]}] 1] "" "" [fmt $current] \
                    "[fmt $local] mV in the pad, [fmt $total] mV from the pins" \
                    "[fmt [expr {100 * $density_worst}] 0]% of the limit at the worst layer or cut"]
                if {$density_worst > 1 || $total > 5.0} {
                    incr misses
                }
            }
            widened {
                set layer [dict get $record layer]
                set length [expr {[dict get $record to] - [dict get $record from]}]
                lappend rows [list "$name strap, widened" $layer [fmt [dict get $record width] 1] [fmt $length 1] \
                    [fmt [expr {$length / [dict get $record width]}] 1] [fmt [expr {[sheet $layer $temp] * 1e3}] 1] \
                    "" "in the strap's lead from [fmt [dict get $record from] 1] to [fmt [dict get $record to] 1] um" ""]
            }
            footer {
                # A slice's current through its own virtual ground to the vss strap.
                # It runs up the nfet's pad to the lowest D stripe, along the D stripes,
                # through the footer (whose channel is not wiring) and up the S stripes'
                # vias. Each part is taken at its worst: the pad and the D stripes on
                # metal3 alone, and the whole current out to the stripes' reach.
                set rail [dict get $record rail]
                if {![dict exists $rails $rail drops]} {
                    error "wiring: footer $name comes before its rail $rail"
                }
                foreach field {pad_via1 pad_via2 d_via1 d_via2 s_via1 s_via2 s_via3 s_via4 stripes} {
                    if {!([dict get $record $field] >= 1)} {
                        lassign [split $field _] part via
                        set where [dict get {pad "in its pad" d "on its D stripes" s "on its S stripes"} $part]
                        set what [expr {$field eq "stripes" ? "D stripe" : "$via $where"}]
                        error "wiring: footer $name has no $what"
                    }
                }
                set current [expr {$current_ma * 1e-3}]
                set rsq [sheet metal3 $temp]
                set pad_width [effective metal3 [dict get $record pad_width]]
                set run [expr {[dict get $record entry] - [dict get $record pad_low]}]
                if {!($run > 0)} {
                    error "wiring: footer $name enters its stripes below its pad"
                }
                set stripes [dict get $record stripes]
                set stripe_width [effective metal3 [dict get $record stripe_width]]
                set pad [expr {$rsq * $run / $pad_width \
                    + [cut via1 $temp] / [dict get $record pad_via1] + [cut via2 $temp] / [dict get $record pad_via2]}]
                set spread [expr {$rsq * [dict get $record reach] / ($stripes * $stripe_width) / 2 \
                    + [cut via1 $temp] / [dict get $record d_via1] + [cut via2 $temp] / [dict get $record d_via2]}]
                set up 0.0
                foreach via {via1 via2 via3 via4} {
                    set up [expr {$up + [cut $via $temp] / [dict get $record s_$via]}]
                }
                set local [expr {($pad + $spread + $up) * $current * 1e3}]
                set total [expr {[max_of [dict get $rails $rail drops]] * 1e3 + $local}]

                set density_worst 0.0
                foreach layer {metal1 metal2 metal3} {
                    set ratio [expr {$current_ma / [effective $layer [dict get $record pad_width]] / [limit $layer $temp]}]
                    set density_worst [expr {max($density_worst, $ratio)}]
                }
                set ratio [expr {$current_ma / ($stripes * $stripe_width) / [limit metal3 $temp]}]
                set density_worst [expr {max($density_worst, $ratio)}]
                foreach field {pad_via1 pad_via2 d_via1 d_via2 s_via1 s_via2 s_via3 s_via4} {
                    set via [lindex [split $field _] end]
                    set ratio [expr {$current_ma / [dict get $record $field] / [limit $via $temp]}]
                    set density_worst [expr {max($density_worst, $ratio)}]
                }
                lappend rows [list "$rail footer path, each slice" \
                    "pad metal1 to metal4, $stripes D stripes on metal1 to metal3, S stripes' vias to metal5" \
                    [fmt [dict get $record pad_width] 2] [fmt $run 1] "" "" [fmt $current_ma] \
                    "[fmt [expr {$pad * $current * 1e3}]] mV in the pad, [fmt [expr {$spread * $current * 1e3}]] mV along the D stripes, [fmt [expr {$up * $current * 1e3}]] mV up the S stripes, [fmt $total] mV from the pins" \
                    "[fmt [expr {100 * $density_worst}] 0]% of the limit at the worst layer or cut"]
                if {$density_worst > 1 || $total > 5.0} {
                    incr misses
                }
            }
            exit {
                set layer [dict get $record layer]
                set width [dict get $record width]
                set rsq [sheet $layer $temp]
                set weff [effective $layer $width]
                set path [dict get $record path]
                set length [dict get $record length]
                lappend exits $length
                lappend rows [list "$name exit" $layer [fmt $width 1] [fmt $length 2] [fmt [expr {$length / $width}] 1] \
                    [fmt [expr {$rsq * 1e3}] 1] "LO" \
                    "[fmt [expr {$rsq * $path / $weff}]] ohm from the pin to the line" ""]
            }
            strapped {
                set layer [dict get $record layer]
                set width [dict get $record width]
                set rsq [sheet $layer $temp]
                set weff [effective $layer $width]
                set stack 0.0
                set cuts {}
                foreach via {via2 via3 via4} {
                    set count [dict get $record $via]
                    if {$count < 1} {
                        error "wiring: $name has no $via cut"
                    }
                    set stack [expr {$stack + [cut $via $temp] / $count}]
                    lappend cuts "$count $via"
                }
                set far [expr {[dict get $record right] - [min_of [dict get $record taps]]}]
                set worst [expr {$stack + $rsq * $far / $weff}]
                set budget [dict get $record budget]
                lappend rows [list $name "$layer over the bus, [join $cuts {, }] a slice" [fmt $width 1] [fmt $far 1] \
                    [fmt [expr {$far / $width}] 1] [fmt [expr {$rsq * 1e3}] 1] "signal" \
                    "[fmt $worst] ohm from the farthest slice to the pin (budget [fmt $budget 0])" ""]
                if {$worst > $budget} {
                    incr misses
                }
            }
            signal {
                set layer [dict get $record layer]
                set width [dict get $record width]
                set length [dict get $record length]
                set rsq [sheet $layer $temp]
                set resistance [expr {$rsq * $length / [effective $layer $width]}]
                set budget [dict get $record budget]
                lappend rows [list $name $layer [fmt $width 1] [fmt $length 1] [fmt [expr {$length / $width}] 1] \
                    [fmt [expr {$rsq * 1e3}] 1] "signal" "[fmt $resistance] ohm end to end (budget [fmt $budget 0])" ""]
                if {$resistance > $budget} {
                    incr misses
                }
            }
            feed {
                # A wire that splits the current among several plates: each segment's
                # resistance weighted by the square of its share of the current, which is
                # the series resistance that the port sees.
                set layer [dict get $record layer]
                set rsq [sheet $layer $temp]
                set resistance 0.0
                set length 0.0
                foreach segment [dict get $record segments] {
                    if {[llength $segment] != 3} {
                        error "wiring: $name has a segment without length, width and share"
                    }
                    lassign $segment piece width share
                    set resistance [expr {$resistance + $rsq * $piece / [effective $layer $width] * $share * $share}]
                    set length [expr {$length + $piece}]
                }
                set budget [dict get $record budget]
                lappend rows [list $name $layer "" [fmt $length 1] "" [fmt [expr {$rsq * 1e3}] 1] "signal" \
                    "[fmt $resistance] ohm in series (budget [fmt $budget 1])" ""]
                if {$resistance > $budget} {
                    incr misses
                }
            }
            lo_line {
                variable capacitance_data
                variable sidewall_data
                set layer [dict get $record layer]
                set width [dict get $record width]
                set taps [lsort -real [dict get $record taps]]
                set feed [dict get $record feed]
                set rsq [sheet $layer $temp]
                set weff [effective $layer $width]
                lassign [lookup $capacitance_data $layer] area fringe
                lassign [lookup $sidewall_data $layer] side offset
                lassign [lookup $capacitance_data metal1] riser_area riser_fringe
                set pitch [expr {([lindex $taps end] - [lindex $taps 0]) / ([llength $taps] - 1)}]

                # A vss line on one side, and the anti-phase line on the other, which moves the
                # other way and so counts twice.
                set per_um [expr {$area * $width + 2 * $fringe + 3 * $side / ([dict get $record spacing] + $offset)}]
                set riser [expr {[dict get $record riser] * ($riser_area * 0.3 + 2 * $riser_fringe)}]
                set load [expr {$mixer_ff + ($per_um * $pitch + $riser) * 1e-3}]
                set delays {}
                set left [lreverse [lmap tap $taps {expr {$tap < $feed ? $tap : [continue]}}]]
                set right [lmap tap $taps {expr {$tap >= $feed ? $tap : [continue]}}]
                foreach side_taps [list $left $right] {
                    if {[llength $side_taps] == 0} continue
                    set between {}
                    for {set k 1} {$k < [llength $side_taps]} {incr k} {
                        lappend between [expr {$rsq * abs([lindex $side_taps $k] - [lindex $side_taps [expr {$k - 1}]]) / $weff}]
                    }
                    set first [expr {$rsq * abs([lindex $side_taps 0] - $feed) / $weff}]
                    lappend delays {*}[elmore $first $between [lrepeat [llength $side_taps] [expr {$load * 1e-15}]]]
                }
                set spread [expr {([max_of $delays] - [min_of $delays]) * 1e12}]
                set length [expr {[lindex $taps end] - [lindex $taps 0]}]
                lappend rows [list "$name along the row" $layer [fmt $width 1] [fmt $length 1] [fmt [expr {$length / $width}] 1] \
                    [fmt [expr {$rsq * 1e3}] 1] "LO" \
                    "[fmt $spread] ps between slices from the middle feed ([fmt $load 1] fF a slice)" ""]
                if {$spread > 3.0} {
                    incr misses
                }
            }
            gate_bus {
                variable capacitance_data
                set layer [dict get $record layer]
                set width [dict get $record width]
                set taps [dict get $record taps]
                set rsq [sheet $layer $temp]
                lassign [lookup $capacitance_data $layer] area fringe
                set weff [effective $layer $width]
                set feed [expr {$rsq * ([lindex $taps 0] - [dict get $record feed]) / $weff}]
                set between {}
                set loads {}
                for {set k 0} {$k < [llength $taps]} {incr k} {
                    if {$k > 0} {
                        set step [expr {[lindex $taps $k] - [lindex $taps [expr {$k - 1}]]}]
                        lappend between [expr {$rsq * $step / $weff}]
                    }
                }
                set pitch [expr {([lindex $taps end] - [lindex $taps 0]) / ([llength $taps] - 1)}]
                set segment [expr {($area * $width + 2 * $fringe) * $pitch * 1e-3}]
                foreach tap $taps {
                    lappend loads [expr {($load_ff + $segment) * 1e-15}]
                }
                set delays [elmore $feed $between $loads]
                set spread [expr {([max_of $delays] - [min_of $delays]) * 1e12}]
                set length [expr {[lindex $taps end] - [dict get $record feed]}]
                lappend rows [list $name $layer [fmt $width 1] [fmt $length 1] [fmt [expr {$length / $width}] 1] \
                    [fmt [expr {$rsq * 1e3}] 1] "RF only" \
                    "[fmt $spread] ps between slices ([fmt [expr {$load_ff + $segment}] 1] fF a slice)" ""]
                if {$spread > 3.0} {
                    incr misses
                }
            }
        }
    }
    # the four phases' exits must be the same length
    if {[info exists exits] && [max_of $exits] - [min_of $exits] > 0.01} {
        lappend rows [list "LO exits" "" "" "" "" "" "" "lengths differ by [fmt [expr {[max_of $exits] - [min_of $exits]}]] um" ""]
        incr misses
    }
    return [list $rows $misses]
}

proc wiring::table {rows} {
    set lines [list "| net | layer | width (um) | length (um) | squares | sheet at 125 C (mohm) | current at fast_hot (mA) | drop or delay | current density |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc wiring::main {argv} {
    if {[llength $argv] < 2} {
        error "usage: wiring.tcl RECORDS SLICE_LOG..."
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "wiring: PDK_ROOT is not set"
    }
    read_kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set records [read_records [lindex $argv 0]]
    if {[llength $records] == 0} {
        error "wiring: [lindex $argv 0] holds no record"
    }
    lassign [read_slice_logs [lrange $argv 1 end]] current load mixer
    lassign [budgets $records $current $load $mixer 125.0] rows misses
    puts "Slice at fast_hot: [fmt $current 3] mA of supply current, [fmt $load 1] fF of gate load, [fmt $mixer 2] fF on a mixer gate (largest over the corners)"
    puts "Wires and vias at the kit's res-high values and 125 C, limits carried from 90 C to 125 C by [fmt [derate 125.0] 3]"
    puts ""
    puts [table $rows]
    puts ""
    if {$misses > 0} {
        puts "wiring: $misses of [llength $rows] budgets missed"
        return 1
    }
    puts "wiring: every budget met"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "wiring.tcl"} {
    if {[catch {wiring::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
