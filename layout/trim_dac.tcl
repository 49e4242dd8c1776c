set trim_dac_rows {73.0 48.5 24.0}
set trim_dac_height 90.5

# ibias pin on the left edge, tapped off the trunk between the middle and top rows
set trim_dac_ibias_pin_y 54.84

# top row first; R reference, F fixed, 0 to 3 switched units of that bit, X dummy
# the eight fixed units sit four to each outer row, about the reference column
set trim_dac_map {
    {X X 3 F 3 F R F 1 F 3 2 X}
    {X X X 3 2 R 0 R 2 3 X X X}
    {X 2 3 F 1 F R F 3 F 3 X X}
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
    trim_dac_device $cell sky130_fd_pr__pfet_01v8 $name $xs $ys 1.05 1.83 w 2 l 0.15 nf 2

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

# inverter of the bit drivers: nfet below, pfet above, input jog to the left at input_y
proc trim_dac_driver {cell name xc yn yp input_y} {
    trim_dac_device $cell sky130_fd_pr__nfet_01v8 ${name}_n $xc $yn 0.79 0.955 \
        w 0.65 l 0.15 nf 1 botc 0 viagb 100
    trim_dac_device $cell sky130_fd_pr__pfet_01v8 ${name}_p $xc $yp 0.79 1.155 \
        w 1 l 0.15 nf 1 topc 0 viagt 100

    # gate
    rect metal1 [expr {$xc - 0.145}] [expr {$yn + 0.33}] [expr {$xc + 0.145}] [expr {$yp - 0.525}]
    rect metal1 [expr {$xc - 1.06}] [expr {$input_y - 0.13}] [expr {$xc - 0.145}] [expr {$input_y + 0.13}]
    contacts via1 [expr {$xc - 1.06}] [expr {$input_y - 0.13}] [expr {$xc - 0.8}] [expr {$input_y + 0.13}]

    # sources into the ring straps and rails
    rect metal1 [expr {$xc - 0.335}] [expr {$yn - 0.9}] [expr {$xc - 0.105}] [expr {$yn - 0.4}]
    rect metal1 [expr {$xc - 0.335}] [expr {$yp + 0.6}] [expr {$xc - 0.105}] [expr {$yp + 1.1}]

    # drains
    contacts via1 [expr {$xc + 0.09}] [expr {$yn - 0.29}] [expr {$xc + 0.35}] [expr {$yn - 0.03}]
    contacts via1 [expr {$xc + 0.09}] [expr {$yp - 0.1}] [expr {$xc + 0.35}] [expr {$yp + 0.4}]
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

    # bit drivers: inverter then buffer for each bit, outputs run down as trunks
    set yn [expr {$top_row + 5.0}]
    set yp [expr {$yn + 6.4}]
    set buffer_y [expr {$yn + 4.0}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set x_inverter [expr {7.0 + 6.0 * $bit}]
        set x_buffer [expr {$x_inverter + 3.0}]
        set input_y [expr {$yn + 0.9 + 1.4 * $bit}]
        trim_dac_driver $cell inv$bit $x_inverter $yn $yp $input_y
        trim_dac_driver $cell buf$bit $x_buffer $yn $yp $buffer_y
        set trunk(${bit}b) [expr {$x_inverter + 0.22}]
        set trunk(${bit}buf) [expr {$x_buffer + 0.22}]

        # trim input on metal3 from the left edge
        set xv [expr {$x_inverter - 0.93}]
        trim_dac_drop $xv $input_y
        rect metal3 0 [expr {$input_y - 0.2}] [expr {$xv + 0.19}] [expr {$input_y + 0.2}]
        pin trim$bit metal3 0 [format %.3f [expr {$input_y - 0.5}]] 1.5 [format %.3f [expr {$input_y + 0.5}]]

        # inverter output into the buffer's gate
        rect metal2 [expr {$x_inverter + 0.09}] [expr {$buffer_y - 0.15}] \
            [expr {$x_buffer - 0.8}] [expr {$buffer_y + 0.15}]
    }
    rect nwell 5.7 [expr {$yp - 1.42}] 29.3 [expr {$yp + 1.42}]
    rect metal1 4.6 [expr {$yn - 1.9}] [expr {$vss_x + 1.5}] [expr {$yn - 0.9}]
    rect metal1 5.5 [expr {$yp + 1.1}] [expr {$strap_left + 1.5}] [expr {$yp + 2.1}]
    contacts via1 [expr {$vss_x + 0.1}] [expr {$yn - 1.8}] [expr {$vss_x + 1.4}] [expr {$yn - 1.0}]
    contacts via1 [expr {$strap_left + 0.1}] [expr {$yp + 1.2}] [expr {$strap_left + 1.4}] [expr {$yp + 2.0}]

    # substrate tap under the vss rail
    contacts subconn 4.8 [expr {$yn - 1.65}] 5.4 [expr {$yn - 1.15}]
    contacts mcon 4.9 [expr {$yn - 1.55}] 5.3 [expr {$yn - 1.25}]

    # unit rows, switches and channels
    set lowest(0b) $top_row
    set lowest(0buf) $top_row
    foreach row $::trim_dac_map cy $::trim_dac_rows index {0 1 2} {
        trim_dac_row $cell row$index $row $cy $x_first $strap_left [expr {$strap_right + 1.5}]

        # channel lines below the switches: iout, vss, then the bits of this row
        set bits {}
        foreach kind $row {
            if {[string is digit $kind] && [lsearch $bits $kind] < 0} {lappend bits $kind}
        }
        set bits [lsort $bits]
        set line(iout) [expr {$cy - 13.5}]
        set line(vss) [expr {$cy - 14.9}]
        set position 0
        foreach bit $bits {
            foreach suffix {b buf} {
                set line($bit$suffix) [expr {$cy - 16.05 - 0.9 * $position}]
                set lowest($bit$suffix) $line($bit$suffix)
                incr position
            }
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
                    trim_dac_switch_taps $x_out $ys $line(iout) $line(vss)
                } else {
                    trim_dac_switch_taps $x_out $ys $line(iout) $line(${kind}b)
                    set x_dump [expr {$cx + 2.0}]
                    trim_dac_switch $cell row${index}_c${column}_dump $x_dump $ys
                    trim_dac_switch_taps $x_dump $ys $line(vss) $line(${kind}buf)
                }
            }
            incr column
        }

        set x_end [expr {$x_last + 3.5}]
        rect metal3 $iout_x [expr {$line(iout) - 0.5}] $x_end [expr {$line(iout) + 0.5}]
        contacts via2 [expr {$iout_x + 0.2}] [expr {$line(iout) - 0.35}] [expr {$iout_x + 1.3}] [expr {$line(iout) + 0.35}]
        rect metal3 $vss_x [expr {$line(vss) - 0.5}] $x_end [expr {$line(vss) + 0.5}]
        contacts via2 [expr {$vss_x + 0.2}] [expr {$line(vss) - 0.35}] [expr {$vss_x + 1.3}] [expr {$line(vss) + 0.35}]
        foreach bit $bits {
            foreach suffix {b buf} {
                set y $line($bit$suffix)
                set x $trunk($bit$suffix)
                rect metal3 [expr {$x - 0.19}] [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
                trim_dac_drop $x $y
            }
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

    # one n-well over every pfet of the array
    rect nwell [expr {$x_first - 5.6}] [expr {$bottom_row - 12.3}] \
        [expr {$x_last + 5.6}] [expr {$top_row + 3.3}]

    # driver trunks
    foreach name [array names trunk] {
        set x $trunk($name)
        rect metal2 [expr {$x - 0.13}] [expr {$lowest($name) - 0.19}] [expr {$x + 0.13}] [expr {$yp + 0.45}]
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
