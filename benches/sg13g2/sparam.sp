sparam bench: trim, then s-parameters after trim and at the mid code, wide and across the band
.include ../../ip/sg13g2/breadthband_sg13g2.sp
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
set macro = sg13g2
source $ROOT/benches/trim.ctl

* 50 MHz steps from 0.1 to 30 GHz, with 2.45 and 5.5 GHz as points
sp lin 599 $&stability_low $&stability_high
let Rbase = 50
wrs2p trimmed.s2p

* the band alone in 2.4 MHz steps, with both edges, 7.5 GHz and the
* channels' centres and edges as points
sp lin 1141 $&band_low $&band_high
let Rbase = 50
wrs2p band.s2p

* ibias pin after trim, at the corner
op
let ibias_pin_v = v(ibias)
echo "ibias_pin_v = $&ibias_pin_v"

alterparam trim_code=7
reset
sp lin 1141 $&band_low $&band_high
let Rbase = 50
wrs2p band_untrimmed.s2p
.endc
.end
