# drain trim cap, with room left for half or twice the value
set input_stage_cd1_width 3.0
set input_stage_cd1_length 3.0

# kit device with its own origin at x y, mirrored left to right if flip is set
proc input_stage_device {cell device instance x y flip args} {
    place $cell $device $instance 0 0 {*}$args
    select cell $instance
    set master [lindex [cellname list self] 0]
    delete
    box values 0 0 0 0
    set orient [expr {$flip ? "h" : "0"}]
    getcell $master $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $instance
    select clear
}

# gate contact on the end that the generator leaves bare (sign 1 top, -1 bottom)
proc input_stage_gate_contact {x yc sign} {
    rect poly [expr {$x - 0.075}] [expr {$yc + $sign * 1.0}] [expr {$x + 0.075}] [expr {$yc + $sign * 1.7}]
    rect poly [expr {$x - 0.165}] [expr {$yc + $sign * 1.66}] [expr {$x + 0.165}] [expr {$yc + $sign * 1.99}]
    rect pc [expr {$x - 0.085}] [expr {$yc + $sign * 1.74}] [expr {$x + 0.085}] [expr {$yc + $sign * 1.91}]
    rect li [expr {$x - 0.165}] [expr {$yc + $sign * 1.74}] [expr {$x + 0.165}] [expr {$yc + $sign * 1.91}]
    rect mcon [expr {$x - 0.085}] [expr {$yc + $sign * 1.74}] [expr {$x + 0.085}] [expr {$yc + $sign * 1.91}]
}

# The generator contacts l=0.15 gates at alternate ends only, so every finger gets a second
# contact at its bare end and both rows go onto metal1 straps.
proc input_stage_gates {xc yc nf} {
    set half [expr {($nf - 1) / 2.0 * 0.48}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$xc - $half + $k * 0.48}]
        input_stage_gate_contact $x $yc [expr {$k % 2 == 0 ? 1 : -1}]
    }
    foreach sign {1 -1} {
        rect metal1 [expr {$xc - $half - 0.145}] [expr {$yc + $sign * 1.16}] \
            [expr {$xc + $half + 0.145}] [expr {$yc + $sign * 1.98}]
    }
}

proc input_stage_dummy {x yc} {
    rect poly [expr {$x - 0.075}] [expr {$yc - 1.13}] [expr {$x + 0.075}] [expr {$yc + 1.13}]
}

# replica group of three fingers, side -1 at the left end of the row and 1 at the right
# With three fingers the strip at the group's outer end is a drain and lies beyond the gate
# straps, so the straps are widened over it.
proc input_stage_replica {cell name xc yc side} {
    input_stage_device $cell sky130_fd_pr__nfet_01v8 $name $xc $yc 0 w 2 l 0.15 nf 3 guard 0
    input_stage_gates $xc $yc 3
    foreach sign {1 -1} {
        rect metal1 $xc [expr {$yc + $sign * 1.16}] [expr {$xc + $side * 0.835}] [expr {$yc + $sign * 1.98}]
    }

    # sources up to the vss bus, drains down to the vb1r bus and onto both gate straps
    for {set j 0} {$j <= 3} {incr j} {
        set x [expr {$xc + $side * ($j - 1.5) * 0.48}]
        if {$j % 2 == 0} {
            contacts via1 [expr {$x - 0.13}] [expr {$yc + 0.2}] [expr {$x + 0.13}] [expr {$yc + 0.8}]
        } else {
            contacts via1 [expr {$x - 0.13}] [expr {$yc - 0.8}] [expr {$x + 0.13}] [expr {$yc - 0.2}]
            foreach sign {1 -1} {
                rect metal1 [expr {$x - 0.115}] [expr {$yc + $sign * 0.95}] \
                    [expr {$x + 0.115}] [expr {$yc + $sign * 1.2}]
            }
        }
    }
    rect metal2 [expr {$xc - $side * 0.85}] [expr {$yc + 0.1}] [expr {$xc + $side * 0.37}] [expr {$yc + 0.9}]
    rect metal2 [expr {$xc - $side * 0.37}] [expr {$yc - 0.9}] [expr {$xc + $side * 1.06}] [expr {$yc - 0.1}]
}

proc draw_input_stage {} {
    set cell input_stage
    start_cell $cell

    set width 67.0
    set height 37.5
    set xm 19.14
    set yc 5.0
    set pitch 0.48
    set replica 13.79
    # Metal3 in the channel stays 1.34 um below the cap plates (capm.11), so vb1 and body
    # reach the caps on metal4.
    set channel_low 10.0
    set channel_high 10.6
    set cg 22.6
    set cb 46.2
    set ycap 22.2
    set stack_shift 2.3
    set cd1_width $::input_stage_cd1_width
    set cd1_length $::input_stage_cd1_length

    # input device row: dummy, replica, dummy, m1, dummy, replica, dummy
    input_stage_device $cell sky130_fd_pr__nfet_01v8 xm1 $xm $yc 0 w 2 l 0.15 nf 52 guard 0
    input_stage_gates $xm $yc 52
    input_stage_replica $cell xmr_left [expr {$xm - $replica}] $yc -1
    input_stage_replica $cell xmr_right [expr {$xm + $replica}] $yc 1
    foreach dx {-14.805 -12.775 12.775 14.805} {
        input_stage_dummy [expr {$xm + $dx}] $yc
    }

    # m1 sources north to rfin, drains south to d1
    for {set j 0} {$j <= 52} {incr j} {
        set x [expr {$xm + ($j - 26) * $pitch}]
        set sign [expr {$j % 2 == 0 ? 1 : -1}]
        contacts via1 [expr {$x - 0.13}] [expr {$yc + $sign * 0.45}] [expr {$x + 0.13}] [expr {$yc + $sign * 0.85}]
    }

    # The two buses keep to the outer halves of the fingers to cut drain to source coupling.
    foreach sign {1 -1} {
        rect metal2 [expr {$xm - 12.61}] [expr {$yc + $sign * 0.4}] [expr {$xm + 12.61}] [expr {$yc + $sign * 0.9}]
        rect metal3 [expr {$xm - 12.61}] [expr {$yc + $sign * 0.45}] [expr {$xm + 12.61}] [expr {$yc + $sign * 0.9}]
        contacts {via2 via3} [expr {$xm - 12.45}] [expr {$yc + $sign * 0.5}] \
            [expr {$xm + 12.45}] [expr {$yc + $sign * 0.82}]
    }

    # vb1 gate bands over both straps, joined at the row ends
    contacts via1 [expr {$xm - 12.2}] [expr {$yc + 1.4}] [expr {$xm + 12.2}] [expr {$yc + 1.72}]
    contacts via1 [expr {$xm - 12.2}] [expr {$yc - 1.72}] [expr {$xm + 12.2}] [expr {$yc - 1.4}]
    foreach sign {1 -1} {
        rect metal2 [expr {$xm - 17.2}] [expr {$yc + $sign * 1.2}] [expr {$xm + 17.2}] [expr {$yc + $sign * 2.0}]
    }
    foreach side {-1 1} {
        set x [expr {$xm + $side * 16.9}]
        rect metal3 [expr {$x - 0.3}] [expr {$yc - 2.0}] [expr {$x + 0.3}] [expr {$yc + 2.0}]
        foreach sign {1 -1} {
            contacts via2 [expr {$x - 0.2}] [expr {$yc + $sign * 1.4}] [expr {$x + 0.2}] [expr {$yc + $sign * 1.8}]
        }
    }

    # body tap ring inside the deep n-well, whose own ring goes to vddl
    set ring_x [expr {15.86 + 0.25}]
    set ring_y [expr {2.38 + 0.25}]
    foreach {x1 y1 x2 y2} [list \
        -$ring_x -$ring_y $ring_x [expr {-$ring_y + 0.25}] \
        -$ring_x [expr {$ring_y - 0.25}] $ring_x $ring_y \
        -$ring_x -$ring_y [expr {-$ring_x + 0.25}] $ring_y \
        [expr {$ring_x - 0.25}] -$ring_y $ring_x $ring_y] {
        box values [format %.3fum [expr {$xm + $x1}]] [format %.3fum [expr {$yc + $y1}]] \
            [format %.3fum [expr {$xm + $x2}]] [format %.3fum [expr {$yc + $y2}]]
        sky130::subconn_draw
    }
    box values [format %.3fum [expr {$xm - 17.74}]] [format %.3fum [expr {$yc - 4.26}]] \
        [format %.3fum [expr {$xm + 17.74}]] [format %.3fum [expr {$yc + 4.26}]]
    sky130::deep_nwell_draw

    # replica vss verticals, joined under the row and carried north into the cap plates
    foreach side {-1 1} {
        set x [expr {$xm + $side * 13.55}]
        set top [expr {$side < 0 ? $yc + 0.75 : $ycap - 9.7}]
        rect metal3 [expr {$x - 0.3}] [expr {$yc - 3.3}] [expr {$x + 0.3}] $top
        contacts via2 [expr {$x - 0.2}] [expr {$yc + 0.3}] [expr {$x + 0.2}] [expr {$yc + 0.7}]
    }
    rect metal3 [expr {$xm - 13.85}] [expr {$yc - 3.3}] [expr {$xm + 13.85}] [expr {$yc - 2.7}]

    # replica vb1r verticals up to the channel line
    foreach side {-1 1} {
        set x [expr {$xm + $side * 14.55}]
        rect metal3 [expr {$x - 0.3}] [expr {$yc - 0.75}] [expr {$x + 0.3}] $channel_high
        contacts via2 [expr {$x - 0.2}] [expr {$yc - 0.7}] [expr {$x + 0.2}] [expr {$yc - 0.3}]
        contacts via2 [expr {$x - 0.2}] [expr {$channel_low + 0.1}] [expr {$x + 0.2}] [expr {$channel_high - 0.1}]
    }
    rect metal2 [expr {$xm - 14.85}] $channel_low [expr {$xm + 14.85}] $channel_high

    # vb1 fed from the middle of the top band up to the gate caps
    rect metal3 [expr {$xm - 0.3}] [expr {$yc + 1.25}] [expr {$xm + 0.3}] $channel_high
    contacts via2 [expr {$xm - 0.2}] [expr {$yc + 1.4}] [expr {$xm + 0.2}] [expr {$yc + 1.8}]
    contacts via3 [expr {$xm - 0.2}] [expr {$channel_low + 0.1}] [expr {$xm + 0.2}] [expr {$channel_high - 0.1}]
    rect metal4 [expr {$xm - 0.3}] $channel_low [expr {$xm + 0.3}] [expr {$ycap - 9.7}]

    # body from the top of the tap ring up to the body caps
    set xb [expr {$xm + 15.6}]
    set yb [expr {$yc + 2.505}]
    contacts mcon [expr {$xb - 0.15}] [expr {$yb - 0.085}] [expr {$xb + 0.15}] [expr {$yb + 0.085}]
    contacts via1 [expr {$xb - 0.13}] [expr {$yb - 0.13}] [expr {$xb + 0.13}] [expr {$yb + 0.13}]
    contacts via2 [expr {$xb - 0.14}] [expr {$yb - 0.14}] [expr {$xb + 0.14}] [expr {$yb + 0.14}]
    rect metal3 [expr {$xb - 0.3}] [expr {$yb - 0.2}] [expr {$xb + 0.3}] $channel_high
    contacts via3 [expr {$xb - 0.2}] [expr {$channel_low + 0.1}] [expr {$xb + 0.2}] [expr {$channel_high - 0.1}]
    set xbody [expr {$cb - 8.4}]
    rect metal4 [expr {$xb - 0.3}] $channel_low [expr {$xbody + 0.5}] $channel_high
    rect metal4 [expr {$xbody - 0.5}] $channel_low [expr {$xbody + 0.5}] [expr {$ycap - 9.7}]

    # gate decoupling with its vb1 plates out to the left, body decoupling mirrored
    # The upper cap is mirrored and shifted so its metal4 plate clears the lower cap's via3 strip.
    input_stage_device $cell sky130_fd_pr__cap_mim_m3_1 xcg1 $cg $ycap 0 w 20 l 20
    input_stage_device $cell sky130_fd_pr__cap_mim_m3_2 xcg2 [expr {$cg - $stack_shift}] $ycap 1 w 20 l 20
    input_stage_device $cell sky130_fd_pr__cap_mim_m3_1 xcb1 $cb $ycap 1 w 20 l 20
    input_stage_device $cell sky130_fd_pr__cap_mim_m3_2 xcb2 [expr {$cb + $stack_shift}] $ycap 0 w 20 l 20

    # vss between the pairs: bottom plates, plate islands and top plates tied together
    rect metal3 [expr {$cg + 10.9}] [expr {$ycap - 10.2}] [expr {$cb - 10.9}] [expr {$ycap + 10.2}]
    rect metal4 [expr {$cg + 10.43}] [expr {$ycap - 10.14}] [expr {$cb - 10.43}] [expr {$ycap + 10.14}]
    rect metal5 [expr {$cg + 8.9}] [expr {$ycap - 2.0}] [expr {$cb - 8.9}] [expr {$ycap + 2.0}]
    set xtie [expr {($cg + $cb) / 2.0}]
    contacts {via3 via4} [expr {$xtie - 0.6}] [expr {$ycap - 0.6}] [expr {$xtie + 0.6}] [expr {$ycap + 0.6}]

    # substrate tap under the vss bridge
    set ytap [expr {$ycap - 8.8}]
    box values [format %.3fum [expr {$xtie - 0.5}]] [format %.3fum [expr {$ytap - 0.2}]] \
        [format %.3fum [expr {$xtie + 0.5}]] [format %.3fum [expr {$ytap + 0.2}]]
    sky130::subconn_draw
    contacts {mcon via1 via2} [expr {$xtie - 0.4}] [expr {$ytap - 0.2}] [expr {$xtie + 0.4}] [expr {$ytap + 0.2}]

    # vb1 filter and test resistors in the left column
    set rtx 1.34
    set rfx 3.64
    set rty 18.845
    set rfy 23.845
    input_stage_device $cell sky130_fd_pr__res_high_po_0p35 xrt $rtx $rty 0 l 10
    input_stage_device $cell sky130_fd_pr__res_high_po_0p35 xrf $rfx $rfy 0 l 20
    set foot [expr {$rty - 5.0}]
    rect metal1 [expr {$rtx - 0.125}] [expr {$foot - 1.5}] [expr {$rfx + 0.125}] [expr {$foot - 1.2}]
    contacts {via1 via2 via3} [expr {$rfx - 0.16}] [expr {$foot - 1.6}] [expr {$rfx + 0.16}] [expr {$foot - 0.3}]
    rect metal4 [expr {$rfx - 0.21}] [expr {$foot - 1.6}] [expr {$cg - 13.5}] [expr {$foot - 0.3}]

    set rf_top [expr {$rfy + 11.0}]
    contacts via1 [expr {$rfx - 0.13}] [expr {$rf_top - 0.65}] [expr {$rfx + 0.13}] [expr {$rf_top + 0.65}]
    rect metal2 [expr {$rfx - 0.13}] [expr {$rf_top - 0.7}] 6.0 [expr {$rf_top + 0.7}]
    rect metal2 5.4 $channel_low 6.4 $height

    set rt_top [expr {$rty + 6.0}]
    contacts via1 [expr {$rtx - 0.13}] [expr {$rt_top - 0.65}] [expr {$rtx + 0.13}] [expr {$rt_top + 0.65}]
    rect metal2 0 [expr {$rt_top - 0.7}] [expr {$rtx + 0.13}] [expr {$rt_top + 0.7}]

    # body resistor under the body caps' plate extension
    set rbx 60.0
    set rby 22.6
    input_stage_device $cell sky130_fd_pr__res_high_po_0p35 xrb $rbx $rby 0 l 10
    contacts {via1 via2 via3} [expr {$rbx - 0.16}] [expr {$rby + 5.25}] [expr {$rbx + 0.16}] [expr {$rby + 6.75}]
    contacts {via1 via2} [expr {$rbx - 0.16}] [expr {$rby - 6.75}] [expr {$rbx + 0.16}] [expr {$rby - 5.25}]
    rect metal3 [expr {$cb + 10.4}] [expr {$rby - 6.75}] [expr {$rbx + 0.21}] [expr {$rby - 5.25}]

    # cd1 from the d1 sheet to the vddl rail
    set column 60.8
    set cdx 44.0
    set cdy 8.0
    input_stage_device $cell sky130_fd_pr__cap_mim_m3_1 xcd1 $cdx $cdy 0 w $cd1_width l $cd1_length
    rect metal4 [expr {$cdx - $cd1_width / 2.0 - 0.4}] [expr {$yc - 1.0}] \
        [expr {$cdx - $cd1_width / 2.0 + 0.6}] $cdy
    set island [expr {$cdx + $cd1_width / 2.0 + 0.43}]
    rect metal4 $island [expr {$cdy - 1.2}] [expr {$column + 0.5}] [expr {$cdy + 1.2}]

    # deep n-well ring tap onto the cd1 bottom plate
    set xw [expr {$xm + 17.77}]
    contacts mcon [expr {$xw - 0.085}] [expr {$yc + 2.4}] [expr {$xw + 0.085}] [expr {$yc + 3.9}]
    contacts via1 [expr {$xw - 0.13}] [expr {$yc + 2.4}] [expr {$xw + 0.13}] [expr {$yc + 3.9}]
    contacts via2 [expr {$xw - 0.14}] [expr {$yc + 2.4}] [expr {$xw + 0.14}] [expr {$yc + 3.9}]
    rect metal3 [expr {$xw - 0.19}] [expr {$yc + 2.4}] [expr {$cdx - $cd1_width / 2.0}] [expr {$yc + 3.9}]

    # vb1 clamp east of the deep n-well, clear of the d1 sheet, drain on the upper gate band
    set xk 52.0
    set yk 6.9
    place $cell sky130_fd_pr__nfet_01v8 xclamp [expr {$xk - 0.79}] [expr {$yk - 1.13}] \
        w 1 l 0.15 nf 1 botc 0 viagb 100
    contacts via1 [expr {$xk - 0.35}] [expr {$yk - 0.4}] [expr {$xk - 0.09}] [expr {$yk + 0.1}]
    rect metal2 [expr {$xm + 17.2}] [expr {$yc + 1.2}] [expr {$xk - 0.09}] [expr {$yc + 2.0}]

    # its source through the ring strap east to the body caps' vss strip
    set x_vss 58.7
    rect metal1 [expr {$xk + 0.105}] [expr {$yk - 1.1}] [expr {$xk + 0.335}] [expr {$yk - 0.6}]
    rect metal1 [expr {$xk + 0.5}] [expr {$yk - 1.35}] [expr {$x_vss + 0.4}] [expr {$yk - 0.9}]
    contacts {via1 via2} [expr {$x_vss - 0.14}] [expr {$yk - 1.265}] [expr {$x_vss + 0.14}] [expr {$yk - 0.985}]
    rect metal3 [expr {$x_vss - 0.3}] [expr {$yk - 1.4}] [expr {$x_vss + 0.3}] [expr {$rby - 5.25}]

    # en_b from the right edge, down the east side and onto the clamp's gate
    set y_en 24.0
    set x_en 62.5
    set y_feed 10.5
    rect metal1 [expr {$xk - 0.145}] [expr {$yk + 0.505}] [expr {$xk + 0.145}] [expr {$yk + 2.1}]
    contacts via1 [expr {$xk - 0.13}] [expr {$yk + 1.75}] [expr {$xk + 0.13}] [expr {$yk + 2.01}]
    rect metal2 [expr {$xk - 0.13}] [expr {$yk + 1.7}] [expr {$xk + 0.13}] [expr {$y_feed + 0.2}]
    rect metal2 [expr {$xk - 0.13}] [expr {$y_feed - 0.2}] [expr {$x_en + 0.13}] [expr {$y_feed + 0.2}]
    rect metal2 [expr {$x_en - 0.13}] [expr {$y_feed - 0.2}] [expr {$x_en + 0.13}] [expr {$y_en + 0.19}]
    contacts via2 [expr {$x_en - 0.14}] [expr {$y_en - 0.14}] [expr {$x_en + 0.14}] [expr {$y_en + 0.14}]
    rect metal3 [expr {$x_en - 0.25}] [expr {$y_en - 0.25}] $width [expr {$y_en + 0.25}]

    # rfin and d1 sheets over the row
    rect metal4 0 [expr {$yc + 0.45}] [expr {$xm + 12.7}] 9.3
    rect metal4 0 0.5 5.4 [expr {$yc + 0.45}]
    rect metal4 [expr {$xm - 12.7}] 0 $width [expr {$yc - 0.45}]

    # rails
    rect metal4 $column 5.6 [expr {$column + 6.0}] $height
    rect metal5 49.0 [expr {$ycap + 9.0}] 56.0 $height

    # pins on the outline
    pin rfin metal4 0 0.5 1.0 9.3
    pin vb1_test metal2 0 [format %.3f [expr {$rt_top - 0.7}]] 1.0 [format %.3f [expr {$rt_top + 0.7}]]
    pin iout metal2 5.4 [expr {$height - 1.0}] 6.4 $height
    pin vss metal5 49.0 [expr {$height - 1.0}] 56.0 $height
    pin vddl metal4 $column [expr {$height - 1.0}] [expr {$column + 6.0}] $height
    pin d1 metal4 [expr {$width - 1.0}] 0 $width [format %.3f [expr {$yc - 0.45}]]
    pin d1 metal4 [expr {$xm - 6.0}] 0 [expr {$xm + 6.0}] 1.0
    pin en_b metal3 [expr {$width - 1.5}] [expr {$y_en - 0.25}] $width [expr {$y_en + 0.25}]

    # the property is read in lambda (0.01 um), which magic doubles onto its internal grid
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
    port makeall
}
