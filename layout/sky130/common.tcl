# drawing helpers shared by the block scripts, coordinates in um

proc wire {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    wire $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# a kit device as a subcell with its lower-left corner at x y
proc place {cell device instance x y args} {
    box values 0 0 0 0
    box position ${x}um ${y}um
    magic::gencell sky130::$device $instance {*}$args
    load $cell
}

proc start_cell {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

# a box given by any two corners
proc rect {layer x1 y1 x2 y2} {
    wire $layer [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
}

# kit contact helpers stacked over one box, lowest first
proc contacts {kinds x1 y1 x2 y2} {
    foreach kind $kinds {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        sky130::${kind}_draw
    }
}

# a kit device moved so that its bounding box starts exactly at x y, mirrored if flip is set
proc put {cell device instance x y flip args} {
    place $cell $device $instance $x $y {*}$args
    select cell $instance
    if {$flip} {
        sideways
    }
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# pitch of the pfet units in a row
set pfet_unit_pitch 10.8

# one lvt pfet unit of the dac and the m2 mirror (l 4, two 8 um fingers); kind is unit (drain to its
# own bus), diode (drain to gate) or dummy
# The fingers run from cy - 6 to cy + 2, so the gate strap and the taps sit at the top and the
# unit grows downwards only.
proc pfet_unit {cell name cx cy kind} {
    place $cell sky130_fd_pr__pfet_01v8_lvt $name [format %.3f [expr {$cx - 4.86}]] \
        [format %.3f [expr {$cy - 6.83}]] w 8 l 4 nf 2

    # gate strap over the top contacts, joined along the row
    if {$kind eq "dummy"} {
        rect metal1 [expr {$cx - 4.415}] [expr {$cy + 2.205}] [expr {$cx + 4.415}] [expr {$cy + 2.435}]
    } else {
        rect metal1 [expr {$cx - 5.4}] [expr {$cy + 2.205}] [expr {$cx + 5.4}] [expr {$cy + 2.435}]
        foreach dx {-3.435 3.435} {
            set x [expr {$cx + $dx}]
            contacts via1 [expr {$x - 0.13}] [expr {$cy + 2.19}] [expr {$x + 0.13}] [expr {$cy + 2.45}]
        }
    }

    # outer strips are the sources, to the vddl bus
    foreach dx {-4.29 4.29} {
        set x [expr {$cx + $dx}]
        contacts via1 [expr {$x - 0.13}] [expr {$cy + 0.7}] [expr {$x + 0.13}] [expr {$cy + 1.7}]
    }

    # n-well tap on the left side of the guard ring
    contacts mcon [expr {$cx - 4.945}] [expr {$cy + 0.7}] [expr {$cx - 4.775}] [expr {$cy + 1.7}]
    contacts via1 [expr {$cx - 4.99}] [expr {$cy + 0.75}] [expr {$cx - 4.73}] [expr {$cy + 1.65}]

    # middle strip is the drain
    switch $kind {
        unit {
            contacts via1 [expr {$cx - 0.13}] [expr {$cy - 1.7}] [expr {$cx + 0.13}] [expr {$cy - 0.7}]
            rect metal2 [expr {$cx - 2.47}] [expr {$cy - 1.8}] [expr {$cx + 2.47}] [expr {$cy - 0.6}]
        }
        diode {
            rect metal1 [expr {$cx - 0.115}] [expr {$cy + 1.9}] [expr {$cx + 0.115}] [expr {$cy + 2.3}]
        }
        dummy {
            foreach dx {-4.29 0 4.29} {
                set x [expr {$cx + $dx}]
                rect metal1 [expr {$x - 0.115}] [expr {$cy + 1.9}] [expr {$x + 0.115}] [expr {$cy + 2.3}]
            }
        }
    }
}
