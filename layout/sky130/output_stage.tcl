# passive sizes, in um
# The MIM generator clamps each side to 30 um, and a larger cout needs a third cap in the array.
set output_stage_cc_size 10.0
set output_stage_cout_size 22.0
set output_stage_rd2_width 20.0
set output_stage_rd2_length 24.0

# replica finger, diode connected on its outer strip (side -1 at the row's left end, 1 at its right)
proc output_stage_replica {cell name rx yc side} {
    put $cell sky130_fd_pr__nfet_01v8 $name [expr {$rx - 0.365}] [expr {$yc - 1.44}] 0 \
        w 2 l 0.15 nf 1 guard 0
    set outer [expr {$rx + $side * 0.22}]
    set inner [expr {$rx - $side * 0.22}]

    # drain to the top gate pad, then out to a via1 beyond the finger
    rect metal1 [expr {$outer - 0.115}] [expr {$yc + 0.9}] [expr {$outer + 0.115}] [expr {$yc + 1.39}]
    set x_via [expr {$rx + $side * 1.22}]
    rect metal1 [expr {min($rx - $side * 0.145, $x_via + $side * 0.18)}] [expr {$yc + 1.16}] \
        [expr {max($rx - $side * 0.145, $x_via + $side * 0.18)}] [expr {$yc + 1.7}]
    contacts via1 [expr {$x_via - 0.13}] [expr {$yc + 1.3}] [expr {$x_via + 0.13}] [expr {$yc + 1.56}]

    # enlarge the lone bottom pad, which is under metal1's minimum area
    rect metal1 [expr {$rx - 0.145}] [expr {$yc - 1.6}] [expr {$rx + 0.145}] [expr {$yc - 1.16}]

    # source onto the vss bus
    contacts via1 [expr {$inner - 0.13}] [expr {$yc + 0.15}] [expr {$inner + 0.13}] [expr {$yc + 0.9}]
    return $x_via
}

proc draw_output_stage {} {
    set cell output_stage
    start_cell $cell

    set width 190.0
    set height 180.0
    set cc $::output_stage_cc_size
    set cout $::output_stage_cout_size
    set rd2_w $::output_stage_rd2_width
    set rd2_l $::output_stage_rd2_length

    # m2 row with a replica finger 1.4 um beyond each end
    set yc 18.0
    set nf 48
    set pitch 0.48
    set left_replica 40.0
    set s0 [expr {$left_replica + 1.4}]
    set s_last [expr {$s0 + $nf * $pitch}]
    set right_replica [expr {$s_last + 1.4}]
    set x_m2 [expr {($s0 + $s_last) / 2.0}]
    put $cell sky130_fd_pr__nfet_01v8 xm2 [expr {$x_m2 - $nf * $pitch / 2.0 - 0.145}] \
        [expr {$yc - 1.44}] 0 w 2 l 0.15 nf $nf guard 0
    set via_left [output_stage_replica $cell xmr_0 $left_replica $yc -1]
    set via_right [output_stage_replica $cell xmr_1 $right_replica $yc 1]

    # gate straps, joined in the gaps between m2 and the replicas
    set link_left [expr {$left_replica + 0.81}]
    set link_right [expr {$right_replica - 0.81}]
    rect metal1 [expr {$link_left - 0.13}] [expr {$yc + 1.16}] [expr {$link_right + 0.13}] [expr {$yc + 1.7}]
    rect metal1 [expr {$link_left - 0.13}] [expr {$yc - 1.7}] [expr {$link_right + 0.13}] [expr {$yc - 1.16}]
    foreach x [list $link_left $link_right] {
        rect metal1 [expr {$x - 0.13}] [expr {$yc - 1.7}] [expr {$x + 0.13}] [expr {$yc + 1.7}]
    }

    # sources up, drains down
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$s0 + $i * $pitch}]
        if {$i % 2 == 0} {
            contacts via1 [expr {$x - 0.13}] [expr {$yc + 0.15}] [expr {$x + 0.13}] [expr {$yc + 0.9}]
        } else {
            contacts via1 [expr {$x - 0.13}] [expr {$yc - 0.9}] [expr {$x + 0.13}] [expr {$yc - 0.15}]
        }
    }
    rect metal2 [expr {$left_replica + 0.09}] [expr {$yc + 0.1}] [expr {$right_replica - 0.09}] [expr {$yc + 3.0}]
    rect metal2 [expr {$s0 + $pitch - 0.13}] [expr {$yc - 2.5}] [expr {$s_last - $pitch + 0.13}] [expr {$yc - 0.1}]
    contacts via2 [expr {$left_replica + 0.3}] [expr {$yc + 1.2}] [expr {$right_replica - 0.3}] [expr {$yc + 2.2}]
    contacts via2 [expr {$s0 + 0.5}] [expr {$yc - 2.3}] [expr {$s_last - 0.5}] [expr {$yc - 1.2}]
    rect metal3 $left_replica [expr {$yc + 0.9}] $right_replica [expr {$yc + 5.0}]
    rect metal3 $s0 [expr {$yc - 5.0}] $s_last [expr {$yc - 0.9}]
    contacts via3 [expr {$left_replica + 0.5}] [expr {$yc + 1.3}] [expr {$right_replica - 0.5}] [expr {$yc + 4.6}]
    contacts via3 [expr {$s0 + 0.3}] [expr {$yc - 4.7}] [expr {$s_last - 0.3}] [expr {$yc - 1.2}]

    # substrate ring around the row, tied to the vss bus along the top
    set ring_left [expr {$left_replica - 2.8}]
    set ring_right [expr {$right_replica + 2.8}]
    foreach {x1 y1 x2 y2} [list \
        $ring_left [expr {$yc + 2.4}] $ring_right [expr {$yc + 2.7}] \
        $ring_left [expr {$yc - 2.7}] $ring_right [expr {$yc - 2.4}] \
        $ring_left [expr {$yc - 2.7}] [expr {$ring_left + 0.3}] [expr {$yc + 2.7}] \
        [expr {$ring_right - 0.3}] [expr {$yc - 2.7}] $ring_right [expr {$yc + 2.7}]] {
        contacts subconn $x1 $y1 $x2 $y2
    }
    contacts mcon [expr {$ring_left + 0.7}] [expr {$yc + 2.465}] [expr {$ring_right - 0.7}] [expr {$yc + 2.635}]
    rect metal1 [expr {$ring_left + 0.6}] [expr {$yc + 2.3}] [expr {$ring_right - 0.6}] [expr {$yc + 2.8}]
    contacts via1 [expr {$left_replica + 0.3}] [expr {$yc + 2.42}] [expr {$right_replica - 0.3}] [expr {$yc + 2.68}]

    # cc with d1 on its top plate and g2 on its bottom plate
    set cc_right 29.0
    set cc_left [expr {$cc_right - $cc}]
    put $cell sky130_fd_pr__cap_mim_m3_1 xcc [expr {$cc_left - 0.2}] [expr {$yc - $cc / 2.0 - 0.2}] 0 \
        w $cc l $cc
    rect metal4 0 [expr {$yc - 3.0}] [expr {$cc_left + 1.0}] [expr {$yc + 3.0}]
    set g2_left [expr {$cc_right + 1.16}]
    rect metal4 $g2_left 0 [expr {$g2_left + 5.84}] [expr {$yc + $cc / 2.0 + 0.14}]
    set x_hop [expr {$left_replica - 3.3}]
    rect metal3 [expr {$cc_right + 1.6}] [expr {$yc - 1.0}] [expr {$x_hop + 0.3}] [expr {$yc + 1.0}]
    contacts via2 [expr {$x_hop - 0.2}] [expr {$yc - 0.8}] [expr {$x_hop + 0.2}] [expr {$yc - 0.25}]
    rect metal2 [expr {$x_hop - 0.25}] [expr {$yc - 0.95}] [expr {$link_left + 0.13}] [expr {$yc - 0.1}]
    contacts via1 [expr {$link_left - 0.13}] [expr {$yc - 0.9}] [expr {$link_left + 0.13}] [expr {$yc - 0.15}]

    # cout as one array of two, fed on the left from the drain plate
    set cout_left 74.0
    set cout_bottom 2.0
    set cout_top [expr {$cout_bottom + 2.0 * $cout + 3.2}]
    put $cell sky130_fd_pr__cap_mim_m3_1 xco [expr {$cout_left - 0.2}] $cout_bottom 0 \
        w $cout l $cout ny 2 tconnect 1 bconnect 1
    set d2_bar [expr {$cout_left + 1.2}]
    rect metal4 $s0 8.0 $d2_bar [expr {$yc - 1.0}]
    rect metal4 70.0 [expr {$cout_bottom + 0.6}] $d2_bar [expr {$cout_top - 0.6}]
    rect metal4 56.0 0 66.0 8.0

    # rd2 beside cout, heads stacked up to metal5
    set strip [expr {$cout_left + $cout + 1.14}]
    set rd2_x [expr {$strip + 6.5}]
    set rd2_bottom 3.0
    set rd2_top [expr {$rd2_bottom + $rd2_l + 4.3}]
    put $cell sky130_fd_pr__res_generic_po xrd2 $rd2_x $rd2_bottom 0 w $rd2_w l $rd2_l guard 0
    contacts {via1 via2 via3 via4} [expr {$rd2_x + 0.2}] [expr {$rd2_bottom + 0.2}] \
        [expr {$rd2_x + $rd2_w - 0.2}] [expr {$rd2_bottom + 1.9}]
    contacts {via1 via2 via3 via4} [expr {$rd2_x + 0.2}] [expr {$rd2_top - 1.9}] \
        [expr {$rd2_x + $rd2_w - 0.2}] [expr {$rd2_top - 0.2}]
    rect metal5 [expr {$rd2_x + 1.0}] 0 [expr {$rd2_x + $rd2_w - 1.0}] [expr {$rd2_bottom + 1.0}]
    set vddo_right [expr {$rd2_x + 1.0 + min($rd2_w - 2.0, 16.0)}]
    rect metal5 [expr {$rd2_x + 1.0}] [expr {$rd2_top - 1.0}] $vddo_right $height

    # rfout from the bottom plates, over rd2 to the right edge
    set rfout_bottom [expr {$rd2_top + 4.0}]
    set rfout_top [expr {$rfout_bottom + 8.0}]
    rect metal4 $strip [expr {$cout_bottom + 0.6}] [expr {$strip + 3.4}] $rfout_top
    rect metal4 $strip $rfout_bottom $width $rfout_top

    # vb2 decoupling pair
    # The upper cap is mirrored and moved west, so its metal4 clears the lower cap's via3 strip.
    set xc 16.0
    set yv 50.0
    put $cell sky130_fd_pr__cap_mim_m3_1 xcv1 [expr {$xc - 10.2}] [expr {$yv - 10.2}] 0 w 20 l 20
    put $cell sky130_fd_pr__cap_mim_m3_2 xcv2 [expr {$xc - 13.4}] [expr {$yv - 10.405}] 1 w 20 l 20
    rect metal3 [expr {$xc - 10.2}] [expr {$yv + 10.2}] [expr {$xc + 10.2}] [expr {$yv + 14.7}]
    # the tie sits 1.4 um above the vb2 plate, because in the core vss is a mim bottom plate too
    rect metal4 [expr {$xc - 7.2}] [expr {$yv + 11.8}] [expr {$xc + 7.2}] [expr {$yv + 14.6}]
    contacts {via3 via4} [expr {$xc - 7.0}] [expr {$yv + 11.9}] [expr {$xc + 7.0}] [expr {$yv + 14.5}]
    rect metal5 [expr {$xc - 10.12}] [expr {$yv + 9.92}] [expr {$xc + 9.72}] [expr {$yv + 14.6}]

    # rf between the replicas' vb2r and vb2
    set x_rf 33.0
    set y_rf 36.0
    put $cell sky130_fd_pr__res_high_po_0p35 xrf [expr {$x_rf - 0.175}] [expr {$y_rf - 7.08}] 0 \
        l 10 guard 0
    contacts via1 [expr {$x_rf - 0.13}] [expr {$y_rf - 6.9}] [expr {$x_rf + 0.13}] [expr {$y_rf - 5.1}]
    rect metal2 [expr {$x_rf - 0.13}] [expr {$y_rf - 6.95}] [expr {$x_rf + 2.1}] [expr {$y_rf - 5.05}]
    contacts {via2 via3 via4} [expr {$x_rf + 0.4}] [expr {$y_rf - 6.8}] [expr {$x_rf + 1.9}] [expr {$y_rf - 5.2}]
    contacts via1 [expr {$x_rf - 0.13}] [expr {$y_rf + 5.1}] [expr {$x_rf + 0.13}] [expr {$y_rf + 6.9}]

    # vb2 on metal5, from the rf and the pair's bottom plate down to the pin
    rect metal5 1.0 [expr {$y_rf - 8.0}] [expr {$x_rf + 2.0}] [expr {$y_rf - 4.0}]
    rect metal5 1.0 0 7.0 [expr {$y_rf - 4.0}]
    rect metal5 [expr {$xc - 13.4}] [expr {$y_rf - 5.0}] [expr {$xc - 11.8}] $yv

    # vb2 clamp between the rf's foot and the m2 row's ring, drain up to the vb2 pad
    set xk 35.8
    set yk 26.0
    place $cell sky130_fd_pr__nfet_01v8 xclamp [expr {$xk - 0.79}] [expr {$yk - 1.13}] \
        w 1 l 0.15 nf 1 botc 0 viagb 100
    contacts via1 [expr {$xk + 0.09}] [expr {$yk - 0.4}] [expr {$xk + 0.35}] [expr {$yk + 0.1}]
    rect metal2 [expr {$xk + 0.09}] [expr {$yk - 0.45}] [expr {$xk + 0.35}] [expr {$y_rf - 5.05}]
    rect metal2 [expr {$x_rf + 2.0}] [expr {$y_rf - 6.95}] [expr {$xk + 0.35}] [expr {$y_rf - 5.05}]

    # its source through the ring strap down to the m2 ring's vss strap
    rect metal1 [expr {$xk - 0.335}] [expr {$yk - 1.1}] [expr {$xk - 0.105}] [expr {$yk - 0.6}]
    rect metal1 [expr {$xk + 0.4}] [expr {$yc + 2.3}] [expr {$xk + 0.76}] [expr {$yk - 1.05}]
    rect metal1 [expr {$xk + 0.4}] [expr {$yc + 2.3}] [expr {$left_replica - 2.1}] [expr {$yc + 2.8}]

    # gate, jogged west clear of the drain's metal2
    set y_gate [expr {$yk + 1.45}]
    rect metal1 [expr {$xk - 0.145}] [expr {$yk + 0.505}] [expr {$xk + 0.145}] [expr {$y_gate + 0.15}]
    rect metal1 [expr {$xk - 1.05}] [expr {$y_gate - 0.15}] [expr {$xk + 0.145}] [expr {$y_gate + 0.15}]
    contacts via1 [expr {$xk - 1.05}] [expr {$y_gate - 0.13}] [expr {$xk - 0.79}] [expr {$y_gate + 0.13}]

    # vb2r: replicas, rf and the sleep switch
    set mirror_y 165.0
    set x_first 18.0
    set units 16
    set x_last [expr {$x_first + ($units - 1) * $::pfet_unit_pitch}]
    set xs [expr {$via_left + 0.12}]
    set ys 150.0
    rect metal2 [expr {$via_left - 0.18}] [expr {$yc + 1.25}] [expr {$via_left + 0.42}] [expr {$ys - 0.4}]
    rect metal2 [expr {$via_right - 0.18}] [expr {$yc + 1.25}] [expr {$via_right + 0.18}] [expr {$yc + 3.9}]
    rect metal2 [expr {$via_left - 0.18}] [expr {$yc + 3.5}] [expr {$via_right + 0.18}] [expr {$yc + 3.9}]
    rect metal2 [expr {$x_rf - 0.13}] [expr {$y_rf + 5.5}] [expr {$via_left + 0.42}] [expr {$y_rf + 6.5}]

    # mirror row
    for {set i 0} {$i < $units} {incr i} {
        pfet_unit $cell xmp_$i [expr {$x_first + $i * $::pfet_unit_pitch}] $mirror_y unit
    }
    rect nwell [expr {$x_first - 5.6}] [expr {$mirror_y - 7.3}] [expr {$x_last + 5.6}] [expr {$mirror_y + 3.3}]
    rect metal2 [expr {$x_first - 2.47}] [expr {$mirror_y - 1.8}] [expr {$x_last + 2.47}] [expr {$mirror_y - 0.6}]
    rect metal2 [expr {$x_first - 7.1}] [expr {$mirror_y + 0.6}] [expr {$x_last + 5.6}] [expr {$mirror_y + 1.8}]
    rect metal2 [expr {$x_first - 3.8}] [expr {$mirror_y + 2.14}] [expr {$x_last + 3.8}] [expr {$mirror_y + 2.54}]

    # sleep switch below the mirror's drains, its n-well joined to the mirror's
    # Outer and even strips are the mirror's side, on the upper bus, the odd strips vb2r, on the
    # lower bus. Short fingers get gate contacts on alternate ends, so both rows are strapped and
    # joined west of the ring.
    place $cell sky130_fd_pr__pfet_01v8_hvt xsw [expr {$xs - 2.49}] [expr {$ys - 2.83}] w 4 l 0.15 nf 8
    rect nwell [expr {$xs - 2.755}] $ys [expr {$xs + 2.755}] [expr {$mirror_y - 7.2}]
    for {set strip 0} {$strip <= 8} {incr strip} {
        set x [expr {$xs - 1.92 + 0.48 * $strip}]
        if {$strip % 2 == 0} {
            contacts via1 [expr {$x - 0.13}] [expr {$ys + 0.5}] [expr {$x + 0.13}] [expr {$ys + 1.7}]
        } else {
            contacts via1 [expr {$x - 0.13}] [expr {$ys - 1.7}] [expr {$x + 0.13}] [expr {$ys - 0.5}]
        }
    }
    rect metal2 [expr {$xs - 2.05}] [expr {$ys + 0.4}] [expr {$xs + 2.05}] [expr {$ys + 1.8}]
    rect metal2 [expr {$xs - 1.57}] [expr {$ys - 1.8}] [expr {$xs + 1.57}] [expr {$ys - 0.4}]
    rect metal2 [expr {$via_left - 0.18}] [expr {$ys + 0.4}] [expr {$via_left + 0.42}] [expr {$mirror_y - 1.2}]
    rect metal1 [expr {$xs - 2.95}] [expr {$ys + 2.205}] [expr {$xs + 1.825}] [expr {$ys + 2.435}]
    rect metal1 [expr {$xs - 2.95}] [expr {$ys - 2.435}] [expr {$xs + 1.345}] [expr {$ys - 2.205}]
    rect metal1 [expr {$xs - 2.95}] [expr {$ys - 3.6}] [expr {$xs - 2.75}] [expr {$ys + 2.435}]
    contacts via1 [expr {$xs - 2.98}] [expr {$ys - 3.6}] [expr {$xs - 2.72}] [expr {$ys - 3.34}]

    # en_b: from the left edge up to the switch and down to the clamp, and out to the input stage
    # The feed to the input stage leaves above d1's plate, to keep off the interstage node.
    set x_en 4.0
    set y_dac 87.95
    set y_input 24.0
    rect metal2 [expr {$x_en - 0.13}] [expr {$y_input - 0.19}] [expr {$x_en + 0.13}] [expr {$ys - 3.27}]
    rect metal2 [expr {$x_en - 0.13}] [expr {$ys - 3.67}] [expr {$xs - 2.72}] [expr {$ys - 3.27}]
    rect metal2 [expr {$x_en - 0.13}] [expr {$y_gate - 0.2}] [expr {$xk - 0.79}] [expr {$y_gate + 0.2}]
    foreach y [list $y_dac $y_input] {
        contacts via2 [expr {$x_en - 0.14}] [expr {$y - 0.14}] [expr {$x_en + 0.14}] [expr {$y + 0.14}]
        rect metal3 0 [expr {$y - 0.25}] [expr {$x_en + 0.25}] [expr {$y + 0.25}]
    }

    # ibias from the left edge onto the gate line
    set y_ibias [expr {$mirror_y + 2.34}]
    set x_drop [expr {$x_first - 3.5}]
    contacts via2 [expr {$x_drop - 0.14}] [expr {$y_ibias - 0.14}] [expr {$x_drop + 0.14}] [expr {$y_ibias + 0.14}]
    rect metal3 0 [expr {$y_ibias - 0.5}] [expr {$x_drop + 0.19}] [expr {$y_ibias + 0.5}]

    # vddl strap from the source bus over to the pin
    # The stack is kept east of the vss trunk, whose metal4 it would otherwise meet.
    set vddl_x 21.0
    rect metal2 [expr {$x_first - 7.1}] [expr {$mirror_y + 0.6}] [expr {$x_first - 5.6}] 179.0
    rect metal2 [expr {$x_first - 7.1}] 173.2 [expr {$vddl_x + 10.8}] 179.0
    contacts {via2 via3 via4} [expr {$vddl_x + 0.5}] 173.5 [expr {$vddl_x + 10.5}] 178.5
    rect metal5 $vddl_x 173.0 [expr {$vddl_x + 11.0}] $height

    # vss trunk from m2's source plate and the pair's tie
    rect metal4 $left_replica [expr {$yc + 1.0}] $right_replica [expr {$yc + 5.0}]
    rect metal4 44.0 [expr {$yc + 5.0}] 62.0 72.0
    rect metal4 8.0 66.0 62.0 72.0
    rect metal4 8.0 [expr {$yv + 11.8}] 18.0 $height

    # pins on the outline
    pin d1 metal4 0 [expr {$yc - 3.0}] 1.0 [expr {$yc + 3.0}]
    pin ibias metal3 0 [format %.3f [expr {$y_ibias - 0.5}]] 1.5 [format %.3f [expr {$y_ibias + 0.5}]]
    pin vss metal4 8.0 [expr {$height - 1.0}] 18.0 $height
    pin vddl metal5 $vddl_x [expr {$height - 1.0}] [expr {$vddl_x + 11.0}] $height
    pin vddo metal5 [expr {$rd2_x + 1.0}] [expr {$height - 1.0}] $vddo_right $height
    pin rfout metal4 [expr {$width - 1.0}] $rfout_bottom $width $rfout_top
    pin vb2 metal5 1.0 0 7.0 1.0
    foreach y [list $y_dac $y_input] {
        pin en_b metal3 0 [expr {$y - 0.25}] 1.5 [expr {$y + 0.25}]
    }
    pin g2 metal4 $g2_left 0 [expr {$g2_left + 5.84}] 1.0
    pin d2 metal4 56.0 0 66.0 1.0
    pin p2 metal5 [expr {$rd2_x + 1.0}] 0 [expr {$rd2_x + $rd2_w - 1.0}] 1.0

    # the property is read in lambda (0.01 um), which magic doubles onto its internal grid
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
    port makeall
}
