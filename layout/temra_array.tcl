# Temra vector-modulator array, drawn in Magic from the sky130 device generators

drc off
snap internal
source layout/wiring.tcl

# Every coordinate is in um and is rounded to the 5 nm grid.
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {x y width height} {
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
}

proc via1 {x y {width 0.26} {height 0.26}} { centred $x $y $width $height; sky130::via1_draw }
proc via2 {x y {width 0.28} {height 0.28}} { centred $x $y $width $height; sky130::via2_draw }
proc via3 {x y {width 0.32} {height 0.32}} { centred $x $y $width $height; sky130::via3_draw }
proc via4 {x y {width 1.18} {height 1.18}} { centred $x $y $width $height; sky130::via4_draw }
proc mcon {x y} { centred $x $y 0.17 0.17; paint mcon }

# The generator places a new instance by its corner. It is moved so that
# the device's own origin lands on (x, y).
proc device {name generator x y args} {
    place_device $name $generator {} $x $y {*}$args
}

# the same, turned by 90 degrees, so that w or l runs along x
proc device_turned {name generator x y args} {
    place_device $name $generator 90 $x $y {*}$args
}

proc place_device {name generator orientation x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc label_on {layer text x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text center $layer
}

# Floorplan
# The Cac plate sets the pitch. Rule capm.11 keeps its capm 1.34 um from the
# metal3 of the next slice, which needs 25.2 um at least. The 6 um rotator
# switches and the 3 um mixer switches are single fingers standing upright,
# so they make the slice taller and leave the pitch as it was.
# Offsets from a device's origin below are those of the generator's drawing,
# for example the source strip of a switch lies 0.105 to 0.335 um right of
# its gate, and its gate contact ends 0.005 um below the channel.
set pitch 25.4
set sites 18
set row_x 96.0
set row_end [expr {$row_x + $sites * $pitch}]
set pin_x [expr {$row_end + 1.8}]

# rotator columns, one for each mixer output m_k
set column {2.6 8.9 15.2 21.5}
set rotation_x {5.75 12.05 18.35 24.65}
set row_y {1.0 12.0 23.0 34.0}
set baseband {bb_ip bb_qp bb_in bb_qn}

# LO group, from the rotator side up: vss, lod_0, lod_2, vss, lod_1, lod_3, vss
# Each LO line has a vss line on one side and its anti-phase line on the
# other, so no neighbour switches at the same instant. lod_y is by phase.
set lo_vss {{45.0 45.8} {49.2 49.8} {53.2 54.0}}
set lod_y {46.8 50.8 48.2 52.2}
set lod_half 0.4

# The series resistor stands between the second and third mixer switches,
# with its foot on the rf_m strip and its head under the Cac plate.
set mixer_y 56.25
set rf_m_y {58.15 58.75}
set rs_origin {11.55 60.45}
set cac_origin {12.7 74.5}
set vss_inv_y {86.4 87.4}
set out_y {88.2 88.8}
set pfet_origin {6.0 97.4}
set nfet_origin {9.5 101.42}
# In a slice Rf lies along the row above the footer, its foot over the
# nfet's side of the site and its head in the next site down the row, where
# a metal4 tab rises over rf_g to rf_fb. Its long riser is on out, where a
# few fF do not matter. The dummies keep Rf upright.
set rf_origin {14.0 117.2}
set rf_turned {3.97 120.4}
set rf_head_x [expr {[lindex $rf_turned 0] - 9.9325}]
set rf_foot_x [expr {[lindex $rf_turned 0] + 9.9325}]

# Supply straps on metal5 over the inverters, and the RF buses above them
# The straps keep off the RF buses and off Cin, because metal5 over either
# would add tens of fF to the input. 15 um straps hold the drop to the
# middle slice under 5 mV at fast_hot when both ends are fed.
set vdd_strap_y {89.2 104.2}
set vss_strap_y {105.8 120.8}
set rf_g_y {121.4 126.4}
set rf_fb_y {127 131}

# Baseband buses: metal2 under the rotator rows, with a metal5 strap above
# each, joined in every slice by a via stack between m_0 and rot_0, because
# 0.8 um of metal2 along the row is about 100 ohm when hot
set bb_strap_width 4.0
set bb_stack_x 4.075

# Supply pads, metal1 to metal4 with via arrays, one on the pfet source and
# one on the nfet source of every slice. Each runs the length of its source
# strip, so no strip carries its device's current lengthwise. The vdd pad
# reaches up under its strap for the via4 cuts, and the nfet's pad, which
# is the slice's virtual ground, rises into the footer. It is 3 um wide,
# just under the wide-metal spacing rules, for the drop along it.
set vdd_pad {6.205 89.22 8.005 105.22}
set vss_pad {9.605 97.27 12.59 105.26}

# Footer under the vss strap
# Eight rows of fingers lie along the row between the inverters and Rf, two
# fingers of 200 um a row, with the gap between them at the middle of the
# row. Between the rows, from the inverters up, the stripes S0, D1, S1 and
# on to S4 join their strips. The S stripes go up to the vss strap in every
# site. The D stripes are each slice's virtual ground, and its nfet's pad
# rises into them on metal2 and metal3 across the S stripes. Eight rows are
# twice the first estimate of 10 ohm a slice, because with four the
# extracted array lost 0.09 dB at slow_cold to the footer's resistance in
# the nfets' sources.
set footer_count 8
set footer_pitch 1.5
set footer_rows {}
for {set row 0} {$row < $footer_count} {incr row} {
    lappend footer_rows [expr {107.3 + $row * $footer_pitch}]
}
set footer_width 200.0
set footer_gap 1.6
set footer_stripes [list S0 105.905 [expr {[lindex $footer_rows 0] - 0.105}]]
for {set row 1} {$row < $footer_count} {incr row} {
    set kind [expr {$row % 2 ? "D" : "S"}]
    lappend footer_stripes $kind[expr {($row + 1) / 2}] \
        [expr {[lindex $footer_rows [expr {$row - 1}]] + 0.105}] [expr {[lindex $footer_rows $row] - 0.105}]
}
set top_row [lindex $footer_rows end]
lappend footer_stripes S[expr {$footer_count / 2}] [expr {$top_row + 0.105}] [expr {$top_row + 1.4}]
set vgnd_riser [list 9.8 105.26 12.59 [expr {$top_row - 0.105}]]

# en runs on metal4 over D1, which has no metal4 of its own.
set en_y [list [expr {[lindex $footer_rows 0] + 0.55}] [expr {[lindex $footer_rows 0] + 0.95}]]

# The dummies' vss pad keeps its first width, and its riser reaches the
# strap below the en line.
set dummy_pad {9.605 97.27 11.605 105.26}
set dummy_pad_riser [list 9.8 105.26 11.605 [expr {[lindex $en_y 0] - 0.35}]]

# via1 from a metal1 tap onto one vss line of the LO group
proc lo_vss_tap {x line} {
    lassign $line low high
    via1 $x [expr {($low + $high) / 2}] 0.26 [expr {$high - $low - 0.2}]
}

# Devices of one slice, with Rf along the row or upright
proc slice_devices {rf_along} {
    global column mixer_y row_y rs_origin cac_origin pfet_origin nfet_origin rf_origin rf_turned

    device xmp sky130_fd_pr__pfet_01v8_lvt {*}$pfet_origin w 16 l 0.35 guard 1 topc 1 botc 0
    device xmn sky130_fd_pr__nfet_01v8_lvt {*}$nfet_origin w 8 l 0.15 guard 1 topc 1 botc 0
    if {$rf_along} {
        device_turned xrf sky130_fd_pr__res_high_po_1p41 {*}$rf_turned l 17.0 guard 0
    } else {
        device xrf sky130_fd_pr__res_high_po_1p41 {*}$rf_origin l 17.0 guard 0
    }
    device xcac sky130_fd_pr__cap_mim_m3_1 {*}$cac_origin w 22.2 l 22.2
    device xrs sky130_fd_pr__res_high_po_2p85 {*}$rs_origin l 2.25 guard 0

    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $column $k]
        device xsw$k sky130_fd_pr__nfet_01v8 [expr {$x - 0.5}] $mixer_y w 3 l 0.15 guard 0 topc 0 botc 1
        for {set n 0} {$n < 4} {incr n} {
            set y [expr {[lindex $row_y $n] + 6.1}]
            device xr${n}m$k sky130_fd_pr__nfet_01v8 $x $y w 6 l 0.15 guard 0 topc 0 botc 1
        }
    }

    # substrate tap along the left edge
    centred 0.6 28.8 0.17 56.4
    sky130::subconn_draw
    paint mcon
    rect metal1 0.3 0.6 0.9 57.0
}

# Wiring inside a slice that the dummy keeps as well, with Rf's foot at (x, y)
proc slice_local {foot_x foot_y} {
    global column mixer_y rf_m_y rs_origin cac_origin out_y pfet_origin nfet_origin

    # mixer drains to rf_m
    lassign $rf_m_y low high
    set middle [expr {($low + $high) / 2}]
    rect metal2 1.5 $low 21.1 $high
    foreach x $column {
        set drain [expr {$x - 0.75}]
        rect metal1 [expr {$drain - 0.085}] [expr {$mixer_y + 1.5}] [expr {$drain + 0.145}] $high
        via1 $drain $middle
    }

    # Series resistor, foot on rf_m and head up to the Cac bottom plate. The
    # head's via2 sit below the plate's metal3 edge (11.3 um from its centre)
    # and a metal3 tab joins them, to keep via2 out from under the capm.
    lassign $rs_origin xs ys
    set head [expr {[lindex $cac_origin 1] - 11.75}]
    foreach x [list [expr {$xs - 0.6}] [expr {$xs + 0.6}]] {
        via1 $x $middle
        via1 $x $head
        via2 $x $head
    }
    rect metal3 [expr {$xs - 0.8}] [expr {$head - 0.165}] [expr {$xs + 0.8}] [expr {$head + 0.6}]

    # inverter drains and the Rf foot to out
    lassign $out_y low high
    set middle [expr {($low + $high) / 2}]
    lassign $pfet_origin xp yp
    lassign $nfet_origin xn yn
    rect metal2 5.5 $low 14.7 $high
    rect metal1 [expr {$xp - 0.435}] $low [expr {$xp - 0.205}] [expr {$yp - 8.0}]
    via1 [expr {$xp - 0.32}] $middle
    rect metal1 [expr {$xn - 0.335}] $low [expr {$xn - 0.105}] [expr {$yn - 4.0}]
    via1 [expr {$xn - 0.25}] $middle
    rect metal2 [expr {$foot_x - 0.15}] $low [expr {$foot_x + 0.15}] [expr {$foot_y + 0.2}]
    via1 $foot_x $foot_y

    # out up to the Cac top plate on metal4
    via2 11.5 $middle
    rect metal3 11.0 [expr {$low - 0.6}] 12.0 $high
    via3 11.5 [expr {$low - 0.3}]
    rect metal4 11.0 [expr {$low - 3.0}] 12.0 [expr {$low - 0.14}]
}

# Wiring of a working slice onto the buses
proc slice_buses {} {
    global column rotation_x row_y lod_y lo_vss mixer_y
    global pfet_origin nfet_origin rf_turned rf_head_x rf_g_y rf_fb_y vss_inv_y
    global vdd_pad vss_pad vgnd_riser vdd_strap_y vss_strap_y bb_stack_x

    # tap to the vss lines of the LO group
    foreach line $lo_vss {
        lo_vss_tap 0.6 $line
    }

    # Every mixer gate riser runs down to the lowest LO line, so that each
    # phase carries the same metal1 and crosses the same lines.
    set foot [expr {[tcl::mathfunc::min {*}$lod_y] - 0.13}]

    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $column $k]
        set m [expr {$x - 0.25}]

        # mixer gate down to its LO line, source onto m_k
        set xm [expr {$x - 0.5}]
        set lo [lindex $lod_y $k]
        rect metal1 [expr {$xm - 0.15}] $foot [expr {$xm + 0.15}] [expr {$mixer_y - 1.505}]
        via1 $xm $lo
        via1 $m [expr {$mixer_y + 0.155}]
        via2 $m [expr {$mixer_y + 0.155}]

        # m_k runs down the column over every rotator drain
        rect metal3 [expr {$m - 0.25}] [expr {[lindex $row_y 0] + 5.8}] [expr {$m + 0.25}] [expr {$mixer_y + 0.4}]

        for {set n 0} {$n < 4} {incr n} {
            set base [lindex $row_y $n]
            set y [expr {$base + 6.1}]
            via1 $m [expr {$y + 0.155}]
            via2 $m [expr {$y + 0.155}]

            # source up onto the baseband bus of this row
            set bus [expr {$base + 10.2}]
            rect metal1 [expr {$x + 0.105}] [expr {$y + 3.0}] [expr {$x + 0.335}] $bus
            via1 [expr {$x + 0.25}] $bus

            # Each column has its own level below the row, so that the four
            # gate stubs of a row can cross to their rotation lines.
            set r [expr {($n - $k + 4) % 4}]
            set level [expr {$base + 0.4 + 0.7 * $k}]
            set xr [lindex $rotation_x $r]
            rect metal1 [expr {$x - 0.15}] [expr {$level - 0.13}] [expr {$x + 0.15}] [expr {$y - 3.005}]
            via1 $x $level
            rect metal2 [expr {min($x, $xr) - 0.13}] [expr {$level - 0.18}] [expr {max($x, $xr) + 0.14}] [expr {$level + 0.18}]
            via2 $xr $level
        }
    }

    # baseband bus up to its metal5 strap
    foreach base $row_y {
        set y [expr {$base + 10.2}]
        via2 $bb_stack_x $y 1.08 0.68
        via3 $bb_stack_x $y 1.16 1.16
        rect metal3 [expr {$bb_stack_x - 0.7}] [expr {$y - 0.7}] [expr {$bb_stack_x + 0.7}] [expr {$y + 0.7}]
        via4 $bb_stack_x $y 1.2 1.2
    }

    # rotation lines down to the bottom edge
    foreach xr $rotation_x {
        rect metal3 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] [expr {[lindex $row_y 3] + 2.8}]
    }

    # Inverter gates joined over the top of the devices, and one riser to rf_g
    # beside the pfet, away from the vgnd riser, since every fF on it loads the
    # input. The riser is metal2, so it crosses the footer's metal1.
    lassign $pfet_origin xp yp
    lassign $nfet_origin xn yn
    set gate [expr {[lindex $rf_g_y 0] + 0.6}]
    set join [expr {$yp + 8.175}]
    rect metal1 [expr {$xp - 0.15}] [expr {$yp + 8.025}] [expr {$xn + 0.15}] [expr {$yp + 8.325}]
    via1 $xp $join
    rect metal2 [expr {$xp - 0.14}] [expr {$join - 0.13}] [expr {$xp + 0.14}] [expr {$gate + 0.14}]
    via2 $xp $gate

    # pfet source to the vdd strap, tying the nwell ring under the pad
    supply_pad $vdd_pad $vdd_strap_y
    foreach y {91.2 95.2 99.2 103.2} {
        mcon [expr {$xp + 0.89}] $y
    }

    # nfet source (the virtual ground) up into the footer's D stripes on
    # metal2 and metal3, which cross the S stripes
    supply_pad $vss_pad {}
    stack_riser $vgnd_riser

    # The nfet's substrate ring ties to vss through the footer's S0 stripe,
    # which covers this patch, and not to the source, the virtual ground.
    set ring [expr {$yn + 4.63}]
    foreach x {8.9 9.3} {
        mcon $x $ring
    }
    rect metal1 8.755 [expr {$ring - 0.145}] 9.445 [expr {$ring + 0.145}]

    # Rf head up onto rf_fb by a metal4 tab over rf_g
    set yh [lindex $rf_turned 1]
    via1 $rf_head_x $yh
    via2 $rf_head_x $yh
    via3 $rf_head_x $yh
    rect metal3 [expr {$rf_head_x - 0.3}] [expr {$yh - 0.3}] [expr {$rf_head_x + 0.3}] [expr {$yh + 0.3}]
    rect metal4 [expr {$rf_head_x - 0.15}] [expr {$yh - 0.3}] [expr {$rf_head_x + 0.15}] [expr {[lindex $rf_fb_y 0] + 0.4}]
}

# metal2 and metal3 over the box, with via2 along it; returns its cuts
proc stack_riser {box {draw 1}} {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    set width [expr {$x2 - $x1 - 0.2}]
    set height [expr {$y2 - $y1 - 0.2}]
    if {$draw} {
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 $x1 $y1 $x2 $y2
        via2 $x $y $width $height
    }
    return [dict create via2 [wiring::cuts via2 $width $height]]
}

# Supply pad: metal1 to metal4 over the box, via1 to via3 along its length,
# and via4 where it lies under its strap, if one is given. Returns the cuts
# of each via and the span of the via4 area, and with draw 0 only counts.
proc supply_pad {box strap {draw 1}} {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set width [expr {$x2 - $x1}]
    if {$draw} {
        foreach layer {metal1 metal2 metal3 metal4} {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
    set height [expr {$y2 - $y1 - 0.2}]
    set y [expr {($y1 + $y2) / 2}]
    set cuts {}
    foreach via {via1 via2 via3} {
        if {$draw} {
            $via $x $y [expr {$width - 0.2}] $height
        }
        dict set cuts $via [wiring::cuts $via [expr {$width - 0.2}] $height]
    }
    if {$strap eq ""} {
        dict set cuts via4 0
        return [list $cuts {}]
    }
    lassign $strap s1 s2
    set low [expr {max($y1, $s1 + 0.12)}]
    set high [expr {min($y2, $s2 - 0.12)}]
    if {$draw} {
        via4 $x [expr {($low + $high) / 2}] $width [expr {$high - $low}]
    }
    dict set cuts via4 [wiring::cuts via4 $width [expr {$high - $low}]]
    return [list $cuts [list $low $high]]
}

# A dummy ties every terminal of every device to vss
proc dummy_ties {} {
    global column row_y mixer_y rs_origin lo_vss pfet_origin nfet_origin rf_origin vss_inv_y

    foreach line $lo_vss {
        lo_vss_tap 0.6 $line
    }

    foreach x $column {
        set xm [expr {$x - 0.5}]
        rect metal1 [expr {$xm - 0.45}] [expr {$mixer_y - 1.8}] [expr {$xm + 0.45}] [expr {$mixer_y + 1.72}]
        foreach base $row_y {
            set y [expr {$base + 6.1}]
            rect metal1 [expr {$x - 0.45}] [expr {$y - 3.3}] [expr {$x + 0.45}] [expr {$y + 3.22}]
        }
    }
    rect metal1 0.3 [expr {$mixer_y - 0.2}] 21.5 [expr {$mixer_y + 0.2}]
    foreach base $row_y {
        set y [expr {$base + 6.1}]
        rect metal1 0.3 [expr {$y - 0.2}] 22.0 [expr {$y + 0.2}]
    }

    lassign $rs_origin xs ys
    rect metal1 [expr {$xs - 1.405}] [expr {$ys - 3.145}] [expr {$xs + 1.405}] [expr {$ys + 3.145}]
    rect metal1 [expr {$xs - 0.3}] $mixer_y [expr {$xs + 0.3}] [expr {$ys - 3.0}]

    lassign $pfet_origin xp yp
    lassign $nfet_origin xn yn
    lassign $rf_origin xr yr
    rect metal1 [expr {$xp - 0.5}] [expr {$yp - 8.8}] [expr {$xp + 0.5}] [expr {$yp + 8.3}]
    mcon $xp [expr {$yp - 8.655}]
    rect metal1 [expr {$xn - 0.45}] [lindex $vss_inv_y 0] [expr {$xn + 0.45}] [expr {$yn + 4.28}]
    mcon $xn [expr {$yn - 4.63}]
    rect metal1 [expr {$xr - 0.655}] [expr {$yr - 10.985}] [expr {$xr + 0.655}] [expr {$yr + 10.985}]
    rect metal1 [expr {$xp - 0.5}] [expr {$yp - 4.2}] [expr {$xn + 0.45}] [expr {$yp - 3.7}]
    rect metal1 [expr {$xn + 0.3}] 111.2 [expr {$xr + 0.655}] 111.7
}

# Slice and dummy cells
load temra_slice
slice_devices 1
slice_local $rf_foot_x [lindex $rf_turned 1]
slice_buses

load temra_dummy
slice_devices 0
slice_local [lindex $rf_origin 0] [expr {[lindex $rf_origin 1] - 10.5}]
dummy_ties
supply_pad $dummy_pad {}
supply_pad $dummy_pad_riser $vss_strap_y

# Row of sites, slice s at site s + 1
load temra_array
for {set site 0} {$site < $sites} {incr site} {
    set x [expr {$row_x + $site * $pitch}]
    box values [um $x] 0 [um $x] 0
    if {$site == 0 || $site == $sites - 1} {
        getcell temra_dummy child 0 0 parent [um $x] 0
    } else {
        getcell temra_slice child 0 0 parent [um $x] 0
    }
}
select clear

# x intervals of a stripe: from, to, less the gaps (each a pair)
proc intervals {from to gaps} {
    set pieces [list [list $from $to]]
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap g1 g2
        set next {}
        foreach piece $pieces {
            lassign $piece a b
            if {$g2 <= $a || $g1 >= $b} {
                lappend next $piece
                continue
            }
            if {$g1 > $a} {
                lappend next [list $a $g1]
            }
            if {$g2 < $b} {
                lappend next [list $g2 $b]
            }
        }
        set pieces $next
    }
    return $pieces
}

proc overlap {first second} {
    set pieces {}
    foreach p $first {
        foreach q $second {
            set a [expr {max([lindex $p 0], [lindex $q 0])}]
            set b [expr {min([lindex $p 1], [lindex $q 1])}]
            if {$b > $a} {
                lappend pieces [list $a $b]
            }
        }
    }
    return $pieces
}

# Footer fingers, each turned to lie along the row, with a poly contact at
# both ends
set footer_middle [expr {$row_x + 9 * $pitch}]
set footer_x [list [expr {$footer_middle - ($footer_gap + $footer_width) / 2}] \
    [expr {$footer_middle + ($footer_gap + $footer_width) / 2}]]
set number 0
foreach y $footer_rows {
    foreach x $footer_x {
        device_turned xfoot$number sky130_fd_pr__nfet_01v8 $x $y w $footer_width l 0.15 nf 1 guard 0 topc 1 botc 1
        incr number
    }
}

# en: a metal1 column over the poly contacts at each end of the fingers,
# each with a via stack up to a metal4 line over D1 that runs out to the pin
set half [expr {$footer_width / 2}]
set en_columns [list \
    [list [expr {[lindex $footer_x 0] - $half - 0.39}] [expr {[lindex $footer_x 0] - $half - 0.16}]] \
    [list [expr {[lindex $footer_x 0] + $half + 0.16}] [expr {[lindex $footer_x 1] - $half - 0.16}]] \
    [list [expr {[lindex $footer_x 1] + $half + 0.16}] [expr {[lindex $footer_x 1] + $half + 0.39}]]]
lassign $en_y en_low en_high
set en_middle [expr {($en_low + $en_high) / 2}]
foreach en_column $en_columns {
    lassign $en_column c1 c2
    rect metal1 $c1 [expr {[lindex $footer_rows 0] - 0.145}] $c2 [expr {$top_row + 0.145}]
    set x [expr {($c1 + $c2) / 2}]
    rect metal1 [expr {$x - 0.2}] [expr {$en_low - 0.05}] [expr {$x + 0.2}] [expr {$en_high + 0.05}]
    via1 $x $en_middle 0.3 0.4
    via2 $x $en_middle 0.3 0.4
    rect metal3 [expr {$x - 0.35}] $en_low [expr {$x + 0.35}] $en_high
    via3 $x $en_middle 0.4 0.4
}
rect metal4 [expr {[lindex $en_columns 0 0] - 0.1}] $en_low $pin_x $en_high
label_on metal4 en [expr {$pin_x - 0.6}] $en_low $pin_x $en_high

# Substrate tap along the top of the footer, under S4, so that every finger
# lies within the latch-up rule's 15 um of a tap
set tap_y [expr {$top_row + 0.865}]
centred [expr {($row_x + $pitch + $row_end - $pitch) / 2}] $tap_y [expr {$row_end - $row_x - 2 * $pitch - 2.0}] 0.17
sky130::subconn_draw

# Stripes
# Every stripe breaks on every layer round each gate riser, so that the input
# crosses no footer metal but the fingers' own. The S stripes also break on
# metal2 to metal4 round each vgnd riser, since each piece has its own vias
# to the strap. The fingers' D strips join the slices' D pieces into one
# virtual ground. metal2 breaks round each Rf foot riser and metal1 round the
# en columns. metal3 and metal4 stand 0.05 um in from a stripe's edges, for
# their 0.3 um spacing.
set band_from [expr {[lindex $en_columns 0 1] + 0.14}]
set band_to [expr {[lindex $en_columns 2 0] - 0.14}]
lassign $vgnd_riser vx1 vy1 vx2 vy2
foreach kind {S D} {
    foreach layer {metal1 metal2 metal3 metal4} {
        set gaps($kind,$layer) {}
    }
}
set riser_gaps {}
for {set slice 0} {$slice < 16} {incr slice} {
    set x [expr {$row_x + ($slice + 1) * $pitch}]
    foreach kind {S D} {
        foreach layer {metal1 metal2 metal3 metal4} {
            lappend gaps($kind,$layer) [list [expr {$x + 3.0}] [expr {$x + 9.0}]]
        }
    }
    foreach layer {metal1 metal2 metal3 metal4} {
        lappend gaps(S[expr {$footer_count / 2}],$layer) [list [expr {$x + $rf_head_x - 1.6}] [expr {$x + $rf_head_x + 1.6}]]
    }
    foreach kind {S D} {
        lappend gaps($kind,metal2) [list [expr {$x + $rf_foot_x - 0.3}] [expr {$x + $rf_foot_x + 0.3}]]
    }
    foreach layer {metal2 metal3 metal4} {
        lappend gaps(S,$layer) [list [expr {$x + $vx1 - 0.3}] [expr {$x + $vx2 + 0.3}]]
    }
    lappend riser_gaps [list [expr {$x + $vx1 - 0.3}] [expr {$x + $vx2 + 0.3}]]
}
foreach en_column $en_columns {
    foreach kind {S D} {
        lappend gaps($kind,metal1) [list [expr {[lindex $en_column 0] - 0.14}] [expr {[lindex $en_column 1] + 0.14}]]
    }
    # D1 also clears the via stack of the column
    foreach layer {metal1 metal2 metal3} {
        lappend gaps(D1,$layer) [list [expr {[lindex $en_column 0] - 0.7}] [expr {[lindex $en_column 1] + 0.7}]]
    }
}

set footer_cuts {}
foreach {name low high} $footer_stripes {
    set kind [string index $name 0]
    set layers {metal1 metal2 metal3}
    if {$kind eq "S"} {
        lappend layers metal4
    }
    foreach layer $layers {
        set inset [expr {$layer in {metal3 metal4} ? 0.05 : 0.0}]
        set stripe_gaps $gaps($kind,$layer)
        if {[info exists gaps($name,$layer)]} {
            lappend stripe_gaps {*}$gaps($name,$layer)
        }
        # Slivers left between two gaps are dropped.
        set pieces($layer) [lmap piece [intervals $band_from $band_to $stripe_gaps] {
            expr {[lindex $piece 1] - [lindex $piece 0] < 1.0 ? [continue] : $piece}
        }]
        foreach piece $pieces($layer) {
            rect $layer [lindex $piece 0] [expr {$low + $inset}] [lindex $piece 1] [expr {$high - $inset}]
        }
    }
    if {$name eq "S[expr {$footer_count / 2}]"} {
        foreach piece $pieces(metal1) {
            set width [expr {[lindex $piece 1] - [lindex $piece 0] - 0.2}]
            if {$width < 0.4} continue
            centred [expr {([lindex $piece 0] + [lindex $piece 1]) / 2}] $tap_y $width 0.17
            paint mcon
        }
    }
    set pairs [list via1 metal1 metal2 via2 metal2 metal3]
    if {$kind eq "S"} {
        lappend pairs via3 metal3 metal4
    }
    set height [expr {$high - $low - 0.2}]
    foreach {via lower upper} $pairs {
        # The D stripes leave their vias to the vgnd riser where it crosses them.
        set via_pieces {}
        foreach piece [overlap $pieces($lower) $pieces($upper)] {
            lappend via_pieces {*}[intervals {*}$piece $riser_gaps]
        }
        foreach piece $via_pieces {
            set width [expr {[lindex $piece 1] - [lindex $piece 0] - 0.2}]
            if {$width < 0.4} continue
            $via [expr {([lindex $piece 0] + [lindex $piece 1]) / 2}] [expr {($low + $high) / 2}] $width $height
            lappend footer_cuts [list $kind $via [lindex $piece 0] [lindex $piece 1] [wiring::cuts $via $width $height]]
        }
    }
    if {$kind eq "S"} {
        set via_low [expr {max($low + 0.05, [lindex $vss_strap_y 0] + 0.12)}]
        set via_high [expr {$high - 0.05}]
        foreach piece $pieces(metal4) {
            set width [expr {[lindex $piece 1] - [lindex $piece 0]}]
            if {$width < 1.2} continue
            via4 [expr {([lindex $piece 0] + [lindex $piece 1]) / 2}] [expr {($via_low + $via_high) / 2}] $width [expr {$via_high - $via_low}]
            lappend footer_cuts [list $kind via4 [lindex $piece 0] [lindex $piece 1] [wiring::cuts via4 $width [expr {$via_high - $via_low}]]]
        }
    }
    array unset pieces
}

# Cin, nine plates on one metal3 sheet (rf_g) left of the row
# The rows are 29.6 um apart to keep 0.84 um between capm (capm.2a), and
# the columns abut, since every bottom plate is rf_g. The block sits low
# enough that the supply straps pass over it with no metal5 over a plate.
set cin_x {16.285 46.855 77.425}
set cin_y {13.555 43.155 72.755}
set number 0
foreach x $cin_x {
    foreach y $cin_y {
        device xcin$number sky130_fd_pr__cap_mim_m3_1 $x $y w 28.71 l 28.71
        incr number
    }
}
rect metal3 1.0 -1.0 92.71 87.31

# top plates joined down each column to a metal4 bar that carries rf_in
foreach x $cin_x {
    rect metal4 [expr {$x - 2}] -2.0 [expr {$x + 2}] [expr {[lindex $cin_y 2] - 14.0}]
}
# The bar is 4 um wide because it carries the whole input current.
set rf_in_bar {-5.6 -1.6}
rect metal4 0.3 [lindex $rf_in_bar 0] 92.0 [lindex $rf_in_bar 1]
label_on metal4 rf_in 0.3 [lindex $rf_in_bar 0] 1.3 [lindex $rf_in_bar 1]

# Substrate tap ring round the Cin block, on metal1, joined to the vss
# lines of the LO group at the row's left end
set ring_x 94.6
set ring_y {-3.7 88.3}
lassign $ring_y ring_low ring_high
foreach x [list 0.6 $ring_x] {
    centred $x [expr {($ring_low + $ring_high) / 2}] 0.17 [expr {$ring_high - $ring_low}]
    sky130::subconn_draw
    paint mcon
    rect metal1 [expr {$x - 0.3}] [expr {$ring_low - 0.3}] [expr {$x + 0.3}] [expr {$ring_high + 0.3}]
}
foreach y $ring_y {
    centred [expr {(0.6 + $ring_x) / 2}] $y [expr {$ring_x - 0.6}] 0.17
    sky130::subconn_draw
    paint mcon
    rect metal1 0.3 [expr {$y - 0.3}] [expr {$ring_x + 0.3}] [expr {$y + 0.3}]
}

# RF buses
# rf_g leaves the sheet by a metal3 riser at the sheet's right edge.
rect metal3 88.71 80.0 92.71 [lindex $rf_g_y 1]
rect metal3 89.71 [lindex $rf_g_y 0] $row_end [lindex $rf_g_y 1]
label_on metal3 rf_g $row_x [lindex $rf_g_y 0] [expr {$row_x + 0.6}] [lindex $rf_g_y 1]
rect metal4 $row_x [lindex $rf_fb_y 0] $row_end [lindex $rf_fb_y 1]
label_on metal4 rf_fb $row_x [lindex $rf_fb_y 0] [expr {$row_x + 0.6}] [lindex $rf_fb_y 1]

# LO lines along the row
for {set k 0} {$k < 4} {incr k} {
    set y [lindex $lod_y $k]
    rect metal2 $row_x [expr {$y - $lod_half}] $row_end [expr {$y + $lod_half}]
}

# LO exit to the bottom edge on metal4, at the middle of the row
# The strips keep the row's order from left to right. The middle vss strip
# covers slice 7's last rotation line, the only metal3 under the group, and
# the outer via stacks stay 0.4 um clear of the m_k lines of slices 7 and 8.
# The four LO strips are the same length, so the phases see the same load,
# and each via stack meets its own line, so the paths from pin to line
# differ by up to 4.5 um.
set middle [expr {$row_x + $sites * $pitch / 2}]
set exit_x [expr {$middle - $pitch + [lindex $rotation_x 3]}]
set exit_pitch 0.75
set exit_nets {vss lod_0 lod_2 vss lod_1 lod_3 vss}
set exit_top [expr {[tcl::mathfunc::max {*}$lod_y] + $lod_half}]
set vss_top [lindex $lo_vss end 1]

proc lo_exit_via {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
}

for {set i 0} {$i < 7} {incr i} {
    set net [lindex $exit_nets $i]
    set x [expr {$exit_x + ($i - 3) * $exit_pitch}]
    if {$net eq "vss"} {
        rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $vss_top
        foreach line $lo_vss {
            lo_exit_via $x [expr {([lindex $line 0] + [lindex $line 1]) / 2}]
        }
    } else {
        set y [lindex $lod_y [string index $net end]]
        rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $exit_top
        lo_exit_via $x $y
        label_on metal4 $net [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
        lappend lo_exits [list exit $net metal4 0.4 $y $exit_top]
    }
}
label_on metal4 vss [expr {$exit_x - 0.2}] 0 [expr {$exit_x + 0.2}] 0.4

# baseband buses, pins at the output end
for {set n 0} {$n < 4} {incr n} {
    set y [expr {[lindex $row_y $n] + 9.8}]
    rect metal2 $row_x $y $pin_x [expr {$y + 0.8}]
    label_on metal2 [lindex $baseband $n] [expr {$pin_x - 0.6}] $y $pin_x [expr {$y + 0.8}]
    # The strap hangs below its bus, so that bb_qn's keeps clear of the LO group above it.
    set top [expr {$y + 0.4 + 0.72}]
    rect metal5 $row_x [expr {$top - $bb_strap_width}] $pin_x $top
}

# supplies, pins at both ends
rect metal5 0 [lindex $vdd_strap_y 0] $pin_x [lindex $vdd_strap_y 1]
label_on metal5 vdd 0 [lindex $vdd_strap_y 0] 1.6 [lindex $vdd_strap_y 1]
label_on metal5 vdd [expr {$pin_x - 1.6}] [lindex $vdd_strap_y 0] $pin_x [lindex $vdd_strap_y 1]
rect metal5 0 [lindex $vss_strap_y 0] $pin_x [lindex $vss_strap_y 1]
label_on metal5 vss [expr {$pin_x - 1.6}] [lindex $vss_strap_y 0] $pin_x [lindex $vss_strap_y 1]
# Over the Cin block nothing stands above the vss strap, so it widens up to
# the top edge there, which takes about 0.35 mV off the worst slice's drop.
# It keeps 1.6 um from the rf_g riser, so no metal5 lies over the input.
set vss_widened [list 0 [lindex $vss_strap_y 0] 87.1 [lindex $rf_fb_y 1]]
rect metal5 {*}$vss_widened
label_on metal5 vss 0 [lindex $vss_widened 1] 1.6 [lindex $vss_widened 3]
rect metal1 $row_x [lindex $vss_inv_y 0] $pin_x [lindex $vss_inv_y 1]
set tie [expr {$row_end + 0.8}]
foreach line $lo_vss {
    rect metal2 [expr {$ring_x - 0.3}] [lindex $line 0] [expr {$tie + 0.5}] [lindex $line 1]
    lo_vss_tap $ring_x $line
    lo_vss_tap $tie $line
}

# The last site needs a tap on its far side as well, since its rightmost
# diffusion would otherwise sit 20 um from the nearest tap. Its metal1
# joins the vss lines of the LO group to the vss of the inverters.
centred $tie 28.8 0.17 56.4
sky130::subconn_draw
paint mcon
rect metal1 [expr {$tie - 0.3}] 0.6 [expr {$tie + 0.3}] [lindex $vss_inv_y 1]

# rotation pins at the bottom edge
for {set slice 0} {$slice < 16} {incr slice} {
    set x [expr {$row_x + ($slice + 1) * $pitch}]
    for {set r 0} {$r < 4} {incr r} {
        set xr [expr {$x + [lindex $rotation_x $r]}]
        label_on metal3 rot_[expr {4 * $slice + $r}] [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] 0.4
    }
}

# Records for the wiring budgets, from the dimensions drawn above
# (tclsh layout/wiring.tcl reads them)
set records [open build/layout/temra_array.wiring w]
puts $records "# written by layout/temra_array.tcl"
set taps {}
for {set slice 0} {$slice < 16} {incr slice} {
    lappend taps [format %.3f [expr {$row_x + ($slice + 1) * $pitch + ([lindex $vdd_pad 0] + [lindex $vdd_pad 2]) / 2}]]
}
puts $records [list rail vdd metal5 [expr {[lindex $vdd_strap_y 1] - [lindex $vdd_strap_y 0]}] 0 $pin_x $taps]
lassign [supply_pad $vdd_pad $vdd_strap_y 0] cuts span
lassign $vdd_pad x1 y1 x2 y2
puts $records [list pad vdd_pad vdd [format %.3f [expr {$x2 - $x1}]] $y1 $y2 {*}$span {*}[dict values $cuts]]

# vss: each slice's footer current reaches the strap through the via4 of the
# S stripes over its own site, so its tap is their centre. The cuts on the
# footer's path are those of the slice that has fewest.
set taps {}
set counts {}
for {set slice 0} {$slice < 16} {incr slice} {
    set x [expr {$row_x + ($slice + 1) * $pitch}]
    set sum 0.0
    set weight 0
    foreach key {D,via1 D,via2 S,via1 S,via2 S,via3 S,via4} {
        set count($key) 0
    }
    foreach cut $footer_cuts {
        lassign $cut kind via a b n
        set centre [expr {($a + $b) / 2}]
        if {$centre < $x || $centre >= $x + $pitch} continue
        incr count($kind,$via) $n
        if {$via eq "via4"} {
            set sum [expr {$sum + $centre * $n}]
            incr weight $n
        }
    }
    lappend taps [format %.3f [expr {$sum / $weight}]]
    foreach key [array names count] {
        if {![dict exists $counts $key] || $count($key) < [dict get $counts $key]} {
            dict set counts $key $count($key)
        }
    }
}
lassign $vss_widened x1 y1 x2 y2
puts $records [list widened vss metal5 [format %.3f [expr {$y2 - $y1}]] $x1 $x2]
puts $records [list rail vss metal5 [expr {[lindex $vss_strap_y 1] - [lindex $vss_strap_y 0]}] 0 $pin_x $taps]

# The nfet's pad and riser carry the slice's current from the source up to
# the lowest D stripe. Along the D stripes it spreads at most to the end of
# the slice's own D piece.
lassign [supply_pad $vss_pad {} 0] pad_cuts
dict incr pad_cuts via2 [dict get [stack_riser $vgnd_riser 0] via2]
set d_stripes [lsearch -all [lmap {name low high} $footer_stripes {set name}] D*]
lassign [lrange $footer_stripes 4 5] d_low d_high
set d_reach [expr {max($vx1 - 9.0, $pitch + 3.0 - $vx2)}]
puts $records [list footer vgnd vss [format %.3f [expr {[lindex $vss_pad 2] - [lindex $vss_pad 0]}]] \
    [lindex $vss_pad 1] $d_low [dict get $pad_cuts via1] [dict get $pad_cuts via2] \
    [llength $d_stripes] [format %.3f [expr {$d_high - $d_low - 0.1}]] [format %.3f $d_reach] \
    {*}[lmap key {D,via1 D,via2 S,via1 S,via2 S,via3 S,via4} {dict get $counts $key}]]
puts $records [list signal rf_fb metal4 [format %.3f [expr {[lindex $rf_fb_y 1] - [lindex $rf_fb_y 0]}]] [format %.3f [expr {$row_end - $row_x}]] 10]

# input: the rf_in bar and the three Cin columns, each plate taking a ninth, and
# the riser from the Cin sheet to rf_g
set segments {}
set from 0.8
set share 1.0
foreach x $cin_x {
    lappend segments [list [format %.3f [expr {$x - $from}]] [format %.3f [expr {[lindex $rf_in_bar 1] - [lindex $rf_in_bar 0]}]] [format %.4f $share]]
    set from $x
    set share [expr {$share - 1.0 / 3}]
}
foreach x $cin_x {
    set from [lindex $rf_in_bar 1]
    set share [expr {1.0 / 3}]
    foreach y $cin_y {
        lappend segments [list [format %.3f [expr {$y - $from}]] 4.0 [format %.4f $share]]
        set from $y
        set share [expr {$share - 1.0 / 9}]
    }
}
puts $records [list feed rf_in metal4 $segments 1]
puts $records [list feed rf_g_riser metal3 [list [list [format %.3f [expr {[lindex $rf_g_y 0] + 2.5 - 87.31}]] 4.0 1]] 1]
puts $records [list signal rf_foot_riser metal2 0.3 [format %.3f [expr {[lindex $rf_turned 1] - [lindex $out_y 0]}]] 40]
set gate_taps {}
for {set slice 0} {$slice < 16} {incr slice} {
    lappend gate_taps [format %.3f [expr {$row_x + ($slice + 1) * $pitch + [lindex $pfet_origin 0]}]]
}
foreach exit $lo_exits {
    puts $records $exit
}
# baseband buses, with the cuts of one stack, and the slice's own signal wires
set taps {}
for {set slice 0} {$slice < 16} {incr slice} {
    lappend taps [format %.3f [expr {$row_x + ($slice + 1) * $pitch + $bb_stack_x}]]
}
puts $records [list strapped baseband_buses metal5 $bb_strap_width $pin_x $taps \
    [wiring::cuts via2 1.08 0.68] [wiring::cuts via3 1.16 1.16] [wiring::cuts via4 1.2 1.2] 10]
puts $records [list signal m_k metal3 0.5 [format %.3f [expr {$mixer_y - [lindex $row_y 0] - 6.1}]] 8]
set rs_x [lindex $rs_origin 0]
set drains [lmap x $column {expr {$x - 0.75}}]
set reach [expr {max($rs_x - [tcl::mathfunc::min {*}$drains], [tcl::mathfunc::max {*}$drains] - $rs_x)}]
puts $records [list signal rf_m metal2 [format %.3f [expr {[lindex $rf_m_y 1] - [lindex $rf_m_y 0]}]] [format %.3f $reach] 8]

# LO lines along the row, each fed by its exit strip
for {set i 0} {$i < 7} {incr i} {
    set net [lindex $exit_nets $i]
    if {$net eq "vss"} continue
    set k [string index $net end]
    set taps {}
    for {set slice 0} {$slice < 16} {incr slice} {
        lappend taps [format %.3f [expr {$row_x + ($slice + 1) * $pitch + [lindex $column $k] - 0.5}]]
    }
    set riser [expr {$mixer_y - 1.505 - [tcl::mathfunc::min {*}$lod_y] + 0.13}]
    puts $records [list lo_line $net metal2 [expr {2 * $lod_half}] [format %.3f [expr {$exit_x + ($i - 3) * $exit_pitch}]] $taps 0.6 [format %.3f $riser]]
}
puts $records [list gate_bus rf_g metal3 [expr {[lindex $rf_g_y 1] - [lindex $rf_g_y 0]}] 92.71 $gate_taps]
close $records

gds write build/layout/temra_array.gds
quit -noprompt
