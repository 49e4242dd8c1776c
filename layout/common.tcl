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
