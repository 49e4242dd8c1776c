sparam bench: trim, then s-parameters after trim and at the mid code, wide and across the band
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* 50 ohm ports, the input ac coupled as on the tester
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 10p
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set macro = sky130
source $ROOT/benches/trim.ctl

* 50 MHz steps, with 0.1, 2.45, 5.5 and 15 GHz as points
sp lin 300 0.05e9 $&stability_high
let Rbase = 50
wrs2p trimmed.s2p

* the band alone in 3.2 MHz steps, with both edges, 4 GHz and the channels'
* centres and edges as points
sp lin 496 $&band_low $&band_high
let Rbase = 50
wrs2p band.s2p

* ibias pin after trim, at the corner
op
let ibias_pin_v = v(ibias)
echo "ibias_pin_v = $&ibias_pin_v"

alterparam trim_code=7
reset
sp lin 496 $&band_low $&band_high
let Rbase = 50
wrs2p band_untrimmed.s2p
.endc
.end
