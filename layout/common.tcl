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
