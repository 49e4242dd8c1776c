set trim_dac_rows {74.5 49.5 24.0}
set trim_dac_height 100.0

# ibias pin on the left edge, tapped off the trunk between the middle and top rows
set trim_dac_ibias_pin_y 55.84

# driver row: nfets at this height, pfets 6.4 um above
set trim_dac_driver_y 87.5

# metal3 input tracks between the driver row's nfets and pfets, lowest first
proc trim_dac_track {index} {
    format %.3f [expr {$::trim_dac_driver_y + 0.7 + 0.95 * $index}]
}

# top row first; R reference, F fixed, 0 to 3 switched units of that bit, X dummy
# the nine fixed units sit four to the top row and five to the bottom row, about the reference column
set trim_dac_map {
    {X X 3 F 3 F R F 1 F 3 2 X}
    {X X X 3 2 R 0 R 2 3 X X X}
    {X 2 3 F 1 F R F 3 F 3 F X}
}

# via2 onto a metal3 line at x, with the tap's metal2 ending there
proc trim_dac_drop {x y} {
    contacts via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# generator cell centred at cx cy; half_width and half_height are half its FIXED_BBOX
proc trim_dac_device {cell device name cx cy half_width half_height args} {
    place $cell $device $name [format %.3f [expr {$cx - $half_width}]] \
        [format %.3f [expr {$cy - $half_height}]] {*}$args
}

# unit row: vddl bus between the straps and the ibias line over the units
proc trim_dac_row {cell prefix row cy x_first left right} {
    set column 0
    foreach kind $row {
        set cx [expr {$x_first + $column * $::pfet_unit_pitch}]
        set name ${prefix}_c$column
        switch $kind {
            X {pfet_unit $cell $name $cx $cy dummy}
            R {pfet_unit $cell $name $cx $cy diode}
            default {pfet_unit $cell $name $cx $cy unit}
        }
        incr column
    }
    set x_last [expr {$x_first + ($column - 1) * $::pfet_unit_pitch}]
    rect metal2 $left [expr {$cy + 0.6}] $right [expr {$cy + 1.8}]
    rect metal2 [expr {$x_first - 3.8}] [expr {$cy + 2.14}] [expr {$x_last + 3.8}] [expr {$cy + 2.54}]
    return $x_last
}

# steering pfet, w 2 nf 2: outer strips are the source, the middle strip the drain
proc trim_dac_switch {cell name xs ys} {
    trim_dac_device $cell sky130_fd_pr__pfet_01v8_hvt $name $xs $ys 1.05 1.83 w 2 l 0.15 nf 2

    foreach dx {-0.48 0.48} {
        set x [expr {$xs + $dx}]
        contacts via1 [expr {$x - 0.13}] [expr {$ys + 0.3}] [expr {$x + 0.13}] [expr {$ys + 0.8}]
    }
    rect metal2 [expr {$xs - 0.66}] [expr {$ys + 0.25}] [expr {$xs + 0.66}] [expr {$ys + 0.85}]
    contacts via1 [expr {$xs - 0.13}] [expr {$ys - 0.8}] [expr {$xs + 0.13}] [expr {$ys - 0.3}]

    # short fingers get their gate contacts on alternate sides, so both are strapped on the right
    rect metal1 [expr {$xs + 0.095}] [expr {$ys + 1.205}] [expr {$xs + 0.99}] [expr {$ys + 1.435}]
    rect metal1 [expr {$xs - 0.385}] [expr {$ys - 1.435}] [expr {$xs + 0.99}] [expr {$ys - 1.205}]
    rect metal1 [expr {$xs + 0.82}] [expr {$ys - 2.65}] [expr {$xs + 0.99}] [expr {$ys + 1.435}]
    contacts via1 [expr {$xs + 0.775}] [expr {$ys - 2.65}] [expr {$xs + 1.035}] [expr {$ys - 2.39}]
}

# metal2 taps from a switch down to its channel lines
proc trim_dac_switch_taps {xs ys drain_y gate_y} {
    rect metal2 [expr {$xs - 0.2}] [expr {$drain_y - 0.19}] [expr {$xs + 0.2}] [expr {$ys - 0.3}]
    trim_dac_drop $xs $drain_y
    set xg [expr {$xs + 0.905}]
    rect metal2 [expr {$xg - 0.13}] [expr {$gate_y - 0.19}] [expr {$xg + 0.13}] [expr {$ys - 2.39}]
    trim_dac_drop $xg $gate_y
}

# one gate input: nfet below, pfet above, gate strap between them, input from a metal3 track
# on the left at input_y
# The left strips are the sources, tied to the rails unless the nfet is the upper one of a
# stack. The right strip of the pfet carries a via1.
proc trim_dac_gate {cell nfet pfet xc yn yp input_y n_tied} {
    trim_dac_device $cell sky130_fd_pr__nfet_01v8 $nfet $xc $yn 0.79 0.955 \
        w 0.65 l 0.15 nf 1 botc 0 viagb 100
    trim_dac_device $cell sky130_fd_pr__pfet_01v8 $pfet $xc $yp 0.79 1.155 \
        w 1 l 0.15 nf 1 topc 0 viagt 100

    # gate
    rect metal1 [expr {$xc - 0.145}] [expr {$yn + 0.33}] [expr {$xc + 0.145}] [expr {$yp - 0.525}]
    rect metal1 [expr {$xc - 1.06}] [expr {$input_y - 0.13}] [expr {$xc - 0.145}] [expr {$input_y + 0.13}]
    contacts via1 [expr {$xc - 1.06}] [expr {$input_y - 0.13}] [expr {$xc - 0.8}] [expr {$input_y + 0.13}]
    trim_dac_drop [expr {$xc - 0.93}] $input_y

    # sources into the ring straps and rails
    if {$n_tied} {
        rect metal1 [expr {$xc - 0.335}] [expr {$yn - 0.9}] [expr {$xc - 0.105}] [expr {$yn - 0.4}]
    }
    rect metal1 [expr {$xc - 0.335}] [expr {$yp + 0.6}] [expr {$xc - 0.105}] [expr {$yp + 1.1}]

    contacts via1 [expr {$xc + 0.09}] [expr {$yp - 0.1}] [expr {$xc + 0.35}] [expr {$yp + 0.4}]
}

# output of an inverter or a nand: nfet drain up to the pfet drain on metal2, and down to bottom
proc trim_dac_output {xc yn yp bottom} {
    contacts via1 [expr {$xc + 0.09}] [expr {$yn - 0.29}] [expr {$xc + 0.35}] [expr {$yn - 0.03}]
    rect metal2 [expr {$xc + 0.09}] $bottom [expr {$xc + 0.35}] [expr {$yp + 0.45}]
}

proc trim_dac_inverter {cell name xc yn yp input_y bottom} {
    trim_dac_gate $cell ${name}_n ${name}_p $xc $yn $yp $input_y 1
    trim_dac_output $xc $yn $yp $bottom
}

# two-input nand: input b at xc - 3 drives the lower nfet, input a at xc the upper one
proc trim_dac_nand {cell name xc yn yp a_y b_y bottom} {
    set xb [expr {$xc - 3.0}]
    trim_dac_gate $cell ${name}_nb ${name}_pb $xb $yn $yp $b_y 1
    trim_dac_gate $cell ${name}_na ${name}_pa $xc $yn $yp $a_y 0
    trim_dac_output $xc $yn $yp $bottom

    # stack node between the nfets, second pfet drain onto the output
    rect metal1 [expr {$xb + 0.105}] [expr {$yn - 0.45}] [expr {$xc - 0.105}] [expr {$yn - 0.2}]
    rect metal2 [expr {$xb + 0.09}] [expr {$yp - 0.1}] [expr {$xc + 0.35}] [expr {$yp + 0.4}]
}

# metal3 track segment from x1 to x2, wide enough for a via2 at either end
proc trim_dac_track_wire {x1 x2 y} {
    rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
}

proc draw_trim_dac {} {
    set cell trim_dac
    start_cell $cell

    set pitch $::pfet_unit_pitch
    set height $::trim_dac_height
    set ibias_x 2.5
    set vss_x 30.5
    set iout_x 33.5
    set strap_left 36.5
    set x_first 44.0
    set columns [llength [lindex $::trim_dac_map 0]]
    set x_last [expr {$x_first + ($columns - 1) * $pitch}]
    set strap_right [expr {$x_last + 5.6}]
    set width [expr {$strap_right + 1.5 + 1.5}]
    set rail_y [expr {$height - 3.5}]
    set top_row [lindex $::trim_dac_rows 0]
    set bottom_row [lindex $::trim_dac_rows end]

    # trunks on the left that carry the driver outputs down to the channel lines
    set trunk(en_b) 5.0
    for {set bit 0} {$bit < 4} {incr bit} {
        set trunk(${bit}out) [expr {7.22 + 6.0 * $bit}]
        set trunk(${bit}dump) [expr {10.22 + 6.0 * $bit}]
    }

    # output lines between the top unit row and the driver row, one for each trunk
    set outputs {en_b 0out 0dump 1out 1dump 2out 2dump 3out 3dump}
    foreach name $outputs index {0 1 2 3 4 5 6 7 8} {
        set output($name) [expr {$top_row + 3.5 + 0.9 * $index}]
    }

    # driver row: enable inverter and buffer, then for each bit its inverter and the out and dump nands
    set yn $::trim_dac_driver_y
    set yp [expr {$yn + 6.4}]
    set x0 42.0
    set en_y [trim_dac_track 4]
    set inner_y [trim_dac_track 5]
    set x_inverter $x0
    set x_buffer [expr {$x0 + 3.0}]
    trim_dac_inverter $cell en_inv $x_inverter $yn $yp $en_y [expr {$output(en_b) - 0.19}]
    trim_dac_inverter $cell en_buf $x_buffer $yn $yp $inner_y [expr {$yn - 0.29}]
    trim_dac_drop [expr {$x_inverter + 0.22}] $inner_y
    trim_dac_track_wire [expr {$x_inverter + 0.22}] [expr {$x_buffer - 0.93}] $inner_y
    trim_dac_drop [expr {$x_buffer + 0.22}] $en_y
    rect metal3 0 [expr {$en_y - 0.25}] [expr {$x_inverter - 0.68}] [expr {$en_y + 0.25}]
    pin en metal3 0 [format %.3f [expr {$en_y - 0.25}]] 1.5 [format %.3f [expr {$en_y + 0.25}]]

    for {set bit 0} {$bit < 4} {incr bit} {
        set x_bit [expr {$x0 + 6.0 + 15.0 * $bit}]
        set x_out [expr {$x_bit + 6.0}]
        set x_dump [expr {$x_bit + 12.0}]
        set trim_y [trim_dac_track $bit]
        trim_dac_inverter $cell inv$bit $x_bit $yn $yp $trim_y [expr {$yn - 0.29}]
        trim_dac_nand $cell out$bit $x_out $yn $yp $trim_y $en_y [expr {$output(${bit}out) - 0.19}]
        trim_dac_nand $cell dump$bit $x_dump $yn $yp $inner_y $en_y [expr {$output(${bit}dump) - 0.19}]

        # trim input on metal3 from the left edge, its inverse over to the dump nand
        rect metal3 0 [expr {$trim_y - 0.25}] [expr {$x_out - 0.68}] [expr {$trim_y + 0.25}]
        pin trim$bit metal3 0 [format %.3f [expr {$trim_y - 0.25}]] 1.5 [format %.3f [expr {$trim_y + 0.25}]]
        trim_dac_drop [expr {$x_bit + 0.22}] $inner_y
        trim_dac_track_wire [expr {$x_bit + 0.22}] [expr {$x_dump - 0.93}] $inner_y

        foreach name [list ${bit}out ${bit}dump] x [list $x_out $x_dump] {
            trim_dac_drop [expr {$x + 0.22}] $output($name)
            trim_dac_track_wire $trunk($name) [expr {$x + 0.22}] $output($name)
        }
    }

    # en_b down to its trunk, en_on along the rest of the en track to every nand's b input
    trim_dac_drop [expr {$x_inverter + 0.22}] $output(en_b)
    trim_dac_track_wire $trunk(en_b) [expr {$x_inverter + 0.22}] $output(en_b)
    trim_dac_track_wire [expr {$x_buffer + 0.22}] [expr {$x_dump - 3.93}] $en_y
    set x_end [expr {$x_dump + 1.5}]

    # rails, with one n-well over the pfets
    rect nwell [expr {$x0 - 1.42}] [expr {$yp - 1.42}] [expr {$x_dump + 1.42}] [expr {$yp + 1.42}]
    rect metal1 $vss_x [expr {$yn - 1.9}] $x_end [expr {$yn - 0.9}]
    rect metal1 $strap_left [expr {$yp + 1.1}] $x_end [expr {$yp + 2.1}]
    contacts via1 [expr {$vss_x + 0.1}] [expr {$yn - 1.8}] [expr {$vss_x + 1.4}] [expr {$yn - 1.0}]
    contacts via1 [expr {$strap_left + 0.1}] [expr {$yp + 1.2}] [expr {$strap_left + 1.4}] [expr {$yp + 2.0}]

    # unit rows, switches and channels
    foreach row $::trim_dac_map cy $::trim_dac_rows index {0 1 2} {
        trim_dac_row $cell row$index $row $cy $x_first $strap_left [expr {$strap_right + 1.5}]

        # channel lines below the switches: iout, vss, en_b where there are fixed units, then the
        # bits of this row
        set bits {}
        foreach kind $row {
            if {[string is digit $kind] && [lsearch $bits $kind] < 0} {lappend bits $kind}
        }
        set bits [lsort $bits]
        set names {}
        if {[lsearch $row F] >= 0} {lappend names en_b}
        foreach bit $bits {lappend names ${bit}out ${bit}dump}
        set line(iout) [expr {$cy - 13.5}]
        set line(vss) [expr {$cy - 14.9}]
        set position 0
        foreach name $names {
            set line($name) [expr {$cy - 16.05 - 0.9 * $position}]
            set lowest($name) $line($name)
            incr position
        }

        set ys [expr {$cy - 10.0}]
        set column 0
        foreach kind $row {
            set cx [expr {$x_first + $column * $pitch}]
            if {$kind eq "F" || [string is digit $kind]} {
                # unit drain down to the switch sources
                rect metal2 [expr {$cx - 0.3}] [expr {$ys + 0.25}] [expr {$cx + 0.3}] [expr {$cy - 0.6}]
                set x_join [expr {$kind eq "F" ? $cx + 0.3 : $cx + 2.66}]
                rect metal2 [expr {$cx - 2.66}] [expr {$ys + 0.25}] $x_join [expr {$ys + 0.85}]
                set x_out [expr {$cx - 2.0}]
                trim_dac_switch $cell row${index}_c${column}_out $x_out $ys
                if {$kind eq "F"} {
                    trim_dac_switch_taps $x_out $ys $line(iout) $line(en_b)
                } else {
                    trim_dac_switch_taps $x_out $ys $line(iout) $line(${kind}out)
                    set x_dump [expr {$cx + 2.0}]
                    trim_dac_switch $cell row${index}_c${column}_dump $x_dump $ys
                    trim_dac_switch_taps $x_dump $ys $line(vss) $line(${kind}dump)
                }
            }
            incr column
        }

        set x_end [expr {$x_last + 3.5}]
        rect metal3 $iout_x [expr {$line(iout) - 0.5}] $x_end [expr {$line(iout) + 0.5}]
        contacts via2 [expr {$iout_x + 0.2}] [expr {$line(iout) - 0.35}] [expr {$iout_x + 1.3}] [expr {$line(iout) + 0.35}]
        rect metal3 $vss_x [expr {$line(vss) - 0.5}] $x_end [expr {$line(vss) + 0.5}]
        contacts via2 [expr {$vss_x + 0.2}] [expr {$line(vss) - 0.35}] [expr {$vss_x + 1.3}] [expr {$line(vss) + 0.35}]
        foreach name $names {
            set y $line($name)
            set x $trunk($name)
            rect metal3 [expr {$x - 0.19}] [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
            trim_dac_drop $x $y
        }

        # ibias from the row's gate line to the trunk at the left edge
        set y_ibias [expr {$cy + 2.34}]
        set x_hop [expr {$x_first - 3.5}]
        trim_dac_drop $x_hop $y_ibias
        rect metal3 $ibias_x [expr {$y_ibias - 0.5}] [expr {$x_hop + 0.19}] [expr {$y_ibias + 0.5}]
        contacts via2 [expr {$ibias_x + 0.2}] [expr {$y_ibias - 0.35}] [expr {$ibias_x + 0.8}] [expr {$y_ibias + 0.35}]
        if {$index == 1} {
            set x_hop [expr {$x_last + 3.5}]
            trim_dac_drop $x_hop $y_ibias
            rect metal3 [expr {$x_hop - 0.19}] [expr {$y_ibias - 0.5}] $width [expr {$y_ibias + 0.5}]
            pin ibias metal3 [format %.3f [expr {$width - 1.5}]] [format %.3f [expr {$y_ibias - 0.5}]] \
                [format %.3f $width] [format %.3f [expr {$y_ibias + 0.5}]]
        }
    }

    # en_b leaves on the bottom row's line at the right edge, for the bias blocks
    set y [expr {$bottom_row - 16.05}]
    rect metal3 [expr {$x_last + 3.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    pin en_b metal3 [format %.3f [expr {$width - 1.5}]] [format %.3f [expr {$y - 0.25}]] \
        [format %.3f $width] [format %.3f [expr {$y + 0.25}]]

    # one n-well over every pfet of the array
    rect nwell [expr {$x_first - 5.6}] [expr {$bottom_row - 12.3}] \
        [expr {$x_last + 5.6}] [expr {$top_row + 3.3}]

    # driver trunks, from the lowest channel line up to the output line
    foreach name [array names trunk] {
        set x $trunk($name)
        rect metal2 [expr {$x - 0.13}] [expr {$lowest($name) - 0.19}] [expr {$x + 0.13}] [expr {$output($name) + 0.19}]
        trim_dac_drop $x $output($name)
    }

    # ibias, vss and iout trunks
    rect metal2 $ibias_x [expr {$bottom_row + 1.84}] [expr {$ibias_x + 1.0}] [expr {$top_row + 2.84}]
    set y_pin $::trim_dac_ibias_pin_y
    rect metal3 0 [expr {$y_pin - 0.5}] [expr {$ibias_x + 1.0}] [expr {$y_pin + 0.5}]
    contacts via2 [expr {$ibias_x + 0.2}] [expr {$y_pin - 0.35}] [expr {$ibias_x + 0.8}] [expr {$y_pin + 0.35}]
    pin ibias metal3 0 [format %.3f [expr {$y_pin - 0.5}]] [expr {$ibias_x + 0.5}] [format %.3f [expr {$y_pin + 0.5}]]
    rect metal2 $vss_x [expr {$bottom_row - 15.4}] [expr {$vss_x + 1.5}] [expr {$height - 1.5}]
    rect metal2 $iout_x 0 [expr {$iout_x + 1.5}] [expr {$top_row - 13.0}]
    pin iout metal2 $iout_x 0 [expr {$iout_x + 1.5}] 1.5

    # vddl straps at both ends of the rows, up to the top rail
    foreach x [list $strap_left $strap_right] {
        rect metal2 $x [expr {$bottom_row + 0.6}] [expr {$x + 1.5}] [expr {$height - 1.5}]
        contacts via2 [expr {$x + 0.1}] [expr {$rail_y + 0.2}] [expr {$x + 1.4}] [expr {$height - 1.7}]
    }

    # top rails and supply pins
    rect metal3 4.6 $rail_y [expr {$vss_x + 1.5}] [expr {$height - 1.5}]
    contacts via2 [expr {$vss_x + 0.1}] [expr {$rail_y + 0.2}] [expr {$vss_x + 1.4}] [expr {$height - 1.7}]
    pin vss metal3 14.0 [expr {$height - 1.5}] 18.0 $height
    rect metal3 [expr {$iout_x + 1.0}] $rail_y [expr {$strap_right + 1.5}] [expr {$height - 1.5}]
    pin vddl metal3 40.0 [expr {$height - 1.5}] 44.0 $height

    # the property is read in lambda (0.01 um), which magic doubles onto its internal grid
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
    port makeall
}
