# magic -dnull -noconsole -rcfile sky130A.magicrc layout/sky130/build.tcl, with BLOCK set,
# run from the project's root; writes build/layout/BLOCK.mag and BLOCK.gds, and the core's LEF

set block $::env(BLOCK)
source layout/sky130/common.tcl
source layout/sky130/$block.tcl
draw_$block

load $block
cd build/layout
save $block
writeall force
gds write $block.gds
if {$block eq "breadthband_core"} {
    lef write $block.lef -hide
}
quit -noprompt
