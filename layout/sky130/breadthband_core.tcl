foreach region {supply_filter trim_dac input_stage output_stage} {
    source layout/sky130/$region.tcl
}

# region origins in the core, um
set core_width 400.0
set core_height 464.0
array set origin {
    supply_filter {0 190}
    trim_dac {0 80.0}
    input_stage {128 0}
    output_stage {210 0}
}

proc core_region {name} {
    global origin
    lassign $origin($name) x y
    box values 0 0 0 0
    box position ${x}um ${y}um
    getcell $name
    load breadthband_core
}

# a label on a region's own pin, repeated in the top cell
proc core_pin {name layer region x1 y1 x2 y2} {
    global origin
    lassign $origin($region) x y
    pin $name $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc draw_breadthband_core {} {
    global core_width core_height
    foreach region {supply_filter trim_dac input_stage output_stage} {
        draw_$region
    }

    start_cell breadthband_core
    foreach region {supply_filter trim_dac input_stage output_stage} {
        core_region $region
    }

    # vddo, filter to the output stage's load
    wire metal5 314.64 178.0 330.64 182.0
    wire metal5 314.64 182.0 350.0 188.0
    wire metal5 340.0 188.0 350.0 190.0

    # vddl bar under the filter, into the dac and the mirror, and down to the input stage
    wire metal5 40.0 182.0 243.0 188.0
    wire metal5 120.0 188.0 132.0 190.0
    wire metal5 231.0 178.0 242.0 182.0
    wire metal3 40.0 178.0 44.0 186.5
    wire metal4 39.5 182.0 44.5 187.0
    contacts via3 40.3 182.7 43.7 186.2
    contacts via4 40.6 182.4 43.7 187.0
    wire metal5 200.0 0.0 206.0 182.0
    wire metal4 188.8 37.5 194.8 45.0
    wire metal4 188.8 40.0 206.0 45.0
    contacts via4 200.6 40.6 205.4 44.4

    # vss from the filter's bottom pin to the output stage and down to the input stage
    wire metal4 186.0 180.5 228.0 189.5
    wire metal4 218.0 178.0 228.0 180.5
    wire metal4 200.0 189.5 212.0 190.0
    wire metal4 186.0 54.0 192.0 180.5
    contacts via4 186.4 54.4 191.6 60.6
    wire metal5 177.0 54.0 192.0 61.0
    wire metal5 177.0 37.5 184.0 54.0

    # vss from the filter's left pin into the dac
    wire metal4 0.0 180.5 18.5 189.5
    wire metal4 0.0 189.5 3.0 192.0
    wire metal3 14.0 178.0 18.0 187.0
    contacts via3 14.4 181.0 17.6 186.6

    # ibias from the dac's right edge to the mirror
    wire metal3 182.2 131.34 199.0 132.34
    wire metal3 198.0 131.34 199.0 167.84
    wire metal3 198.0 166.84 210.0 167.84

    # iout from the dac down to the replica
    wire metal2 33.5 60.0 35.0 80.0
    wire metal2 33.5 60.0 134.4 61.4
    wire metal2 133.4 37.5 134.4 61.4

    # d1 from the input stage's drain sheet to cc, under the vddl strap
    wire metal4 195.0 0.0 200.0 4.55
    wire metal4 196.0 0.0 200.0 21.0
    wire metal4 196.0 15.0 211.0 21.0

    # en_b from the dac's right edge to the output stage, and on to the input stage
    wire metal3 182.2 87.7 210.0 88.2
    wire metal3 195.0 23.75 210.0 24.25

    # rfin down to the bottom edge, vb1_test out to the left edge
    wire metal4 124.0 0.0 129.0 9.3
    wire metal2 0.0 24.145 129.0 25.545

    # pins on the core's edge
    core_pin vdd metal5 supply_filter 70 271.4 82 274
    core_pin vss metal4 supply_filter 0 2 3 13.8
    core_pin ibias metal3 trim_dac 0 55.34 3 56.34
    foreach name {trim0 trim1 trim2 trim3 en} index {0 1 2 3 4} {
        set y [trim_dac_track $index]
        core_pin $name metal3 trim_dac 0 [format %.3f [expr {$y - 0.25}]] 1.5 [format %.3f [expr {$y + 0.25}]]
    }
    pin vddl metal5 200.0 0.0 206.0 1.0
    pin rfin metal4 124.0 0.0 128.0 1.0
    pin vb1_test metal2 0.0 24.145 1.0 25.545
    core_pin d1 metal4 input_stage 13.14 0 25.14 1
    core_pin rfout metal4 output_stage 189 35.3 190 43.3
    core_pin vb2 metal5 output_stage 1 0 7 1
    core_pin g2 metal4 output_stage 30.16 0 36 1
    core_pin d2 metal4 output_stage 56 0 66 1
    core_pin p2 metal5 output_stage 104.64 0 122.64 1

    # the property is read in lambda (0.01 um), which magic doubles onto its internal grid
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($core_width * 100)}] [expr {round($core_height * 100)}]]

    # ports for the LEF abstract, supplies marked as such
    # port makeall takes only the selected labels, so the whole cell is selected first.
    select top cell
    port makeall
    select clear
    foreach {name use} {vdd power vddl power vss ground} {
        port $name use $use
    }
}
