proc draw_supply_filter {} {
    set cell supply_filter
    start_cell $cell

    set width 400.0
    set height 274.0
    set columns 11
    set rows 6
    set pitch_x 36.0
    set pitch_y 32.5
    set x0 21.0
    set y0 34.0
    set top_row [expr {$y0 + ($rows - 1) * $pitch_y}]

    # decoupling sites, 47 on vddl then 19 on vddo
    # The upper cap is mirrored and shifted 0.2 um west, so its metal4 plate clears the
    # lower cap's via3 strip and its capm2 still covers the lower cap's contact.
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x0 + $c * $pitch_x}]
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$y0 + $r * $pitch_y}]
            put $cell sky130_fd_pr__cap_mim_m3_1 xcap1_${c}_$r \
                [expr {$xc - 15.2}] [expr {$yc - 15.2}] 0 w 30 l 30
            put $cell sky130_fd_pr__cap_mim_m3_2 xcap2_${c}_$r \
                [expr {$xc - 18.4}] [expr {$yc - 15.405}] 1 w 30 l 30
        }
    }

    # rail plates joined along each column, split where column 7 changes rail
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x0 + $c * $pitch_x}]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set yc [expr {$y0 + $r * $pitch_y}]
            set yn [expr {$yc + $pitch_y}]
            rect m4 [expr {$xc - 18.29}] [expr {$yc + 15.4}] [expr {$xc + 15.2}] [expr {$yn - 15.4}]
            rect m5 [expr {$xc - 18.4}] [expr {$yc + 15.405}] [expr {$xc - 16.8}] [expr {$yn - 15.405}]
            if {$c == 7 && $r == 4} {
                continue
            }
            rect m3 [expr {$xc - 15.2}] [expr {$yc + 15.2}] [expr {$xc + 16.66}] [expr {$yn - 15.2}]
            rect m5 [expr {$xc - 15.12}] [expr {$yc + 14.92}] [expr {$xc + 14.72}] [expr {$yn - 14.92}]
        }
    }

    # vss plate bands between rows, clear of the via3 strips
    set west [expr {$x0 - 18.29}]
    set east [expr {$x0 + ($columns - 1) * $pitch_x + 15.2}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        set yc [expr {$y0 + $r * $pitch_y}]
        rect m4 $west [expr {$yc + 15.54}] $east [expr {$yc + $pitch_y - 15.54}]
    }

    # metal3 to metal5 ties at both ends of each column
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x0 + $c * $pitch_x}]
        foreach {yc sign} [list $y0 -1 $top_row 1] {
            set inner [expr {$yc + $sign * 15.2}]
            set outer [expr {$yc + $sign * 19.7}]
            rect m3 [expr {$xc - 15.2}] [expr {min($inner, $outer)}] [expr {$xc + 15.2}] [expr {max($inner, $outer)}]
            set island_a [expr {$yc + $sign * 16.4}]
            set island_b [expr {$yc + $sign * 19.6}]
            rect m4 [expr {$xc - 12.2}] [expr {min($island_a, $island_b)}] [expr {$xc + 12.2}] [expr {max($island_a, $island_b)}]
            set via_a [expr {$yc + $sign * 16.5}]
            set via_b [expr {$yc + $sign * 19.5}]
            contacts {via3 via4} [expr {$xc - 12.0}] [expr {min($via_a, $via_b)}] [expr {$xc + 12.0}] [expr {max($via_a, $via_b)}]
        }
    }

    # rail buses, metal5
    set bus_bottom_a 2.0
    set bus_bottom_b 14.0
    set bus_top_a [expr {$top_row + 20.0}]
    set bus_top_b [expr {$bus_top_a + 12.0}]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x0 + $c * $pitch_x}]
        rect m5 [expr {$xc - 15.12}] $bus_bottom_b [expr {$xc + 14.72}] [expr {$y0 - 14.92}]
        rect m5 [expr {$xc - 15.12}] [expr {$top_row + 14.92}] [expr {$xc + 14.72}] $bus_top_a
    }
    set x_col [list]
    for {set c 0} {$c < $columns} {incr c} {
        lappend x_col [expr {$x0 + $c * $pitch_x}]
    }
    rect m5 [expr {[lindex $x_col 0] - 15.12}] $bus_bottom_a [expr {[lindex $x_col 7] + 14.72}] $bus_bottom_b
    rect m5 [expr {[lindex $x_col 8] - 15.12}] $bus_bottom_a [expr {[lindex $x_col 10] + 14.72}] $bus_bottom_b
    rect m5 [expr {[lindex $x_col 0] - 15.12}] $bus_top_a [expr {[lindex $x_col 6] + 14.72}] $bus_top_b
    rect m5 [expr {[lindex $x_col 7] - 15.12}] $bus_top_a [expr {[lindex $x_col 10] + 14.72}] $bus_top_b

    # vss bus, metal4, with drops from the bottom row beside each tie
    set vss_top 13.8
    rect m4 2.0 2.0 [expr {$width - 2.0}] $vss_top
    foreach xc $x_col {
        rect m4 [expr {$xc - 18.29}] $vss_top [expr {$xc - 12.6}] [expr {$y0 - 15.0}]
        rect m4 [expr {$xc + 12.6}] $vss_top [expr {$xc + 15.2}] [expr {$y0 - 15.0}]
    }

    # substrate taps under the vss bus
    for {set x 12} {$x < $width - 12} {incr x 40} {
        box values [format %.3fum $x] 5.5um [format %.3fum [expr {$x + 4.0}]] 6.5um
        sky130::subconn_draw
        contacts {mcon via1 via2 via3} $x 5.5 [expr {$x + 4.0}] 6.5
    }

    # first section, eight legs from the vdd bus down to the vddl bus
    set leg1_y [expr {$bus_top_b + 15.93}]
    resistor_legs $cell xres1 8 16.0 $leg1_y 31.75
    set vdd_a [expr {$leg1_y + 15.97}]
    set vdd_b [expr {$vdd_a + 12.0}]
    rect m5 8.0 $vdd_a 146.5 $vdd_b

    # second section, five legs from the vddl bus up to a strap onto the vddo bus
    set leg2_y [expr {$bus_top_b + 4.19}]
    resistor_legs $cell xres2 5 163.0 $leg2_y 8.27
    set strap_a [expr {$leg2_y + 4.24}]
    set strap_b [expr {$strap_a + 10.0}]
    rect m5 155.0 $strap_a 270.0 $strap_b
    rect m5 260.0 $bus_top_b 270.0 $strap_a

    # pins on the outline
    pin vdd m5 70.0 [expr {$vdd_b - 1.0}] 82.0 $height
    pin vddl m5 120.0 0.0 132.0 [expr {$bus_bottom_a + 1.0}]
    pin vddo m5 340.0 0.0 350.0 [expr {$bus_bottom_a + 1.0}]
    pin vss m4 200.0 0.0 212.0 3.0
    pin vss m4 0.0 2.0 3.0 $vss_top
    pin vss m4 [expr {$width - 3.0}] 2.0 $width $vss_top
    port makeall
}

# a row of 16 um res_generic_po legs on a 17.5 um pitch, centred on y, each end
# strapped up to metal5
proc resistor_legs {cell name count x0 y length} {
    set half [expr {$length / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set xl [expr {$x0 + 17.5 * $i}]
        put $cell sky130_fd_pr__res_generic_po ${name}_$i [expr {$xl - 8.0}] [expr {$y - $half - 2.15}] 0 \
            w 16 l $length guard 0
        contacts {via1 via2 via3 via4} [expr {$xl - 7.8}] [expr {$y - $half - 1.925}] [expr {$xl + 7.8}] [expr {$y - $half - 0.225}]
        contacts {via1 via2 via3 via4} [expr {$xl - 7.8}] [expr {$y + $half + 0.225}] [expr {$xl + 7.8}] [expr {$y + $half + 1.925}]
    }
}
