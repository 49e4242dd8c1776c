function bench: trim, power-up of the whole macro, then a -30 dBm tone at 4 GHz
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

* supply ramps from zero at the start of the power-up transient
vvdd vdd 0 dc {vsupply} pwl(0 0 20n {vsupply})

* -30 dBm available from 50 ohm, ac coupled, once the macro has powered up
vin src 0 dc 0 sin(0 0 {test_frequency})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sky130
source $ROOT/benches/trim.ctl
set wr_vecnames
set wr_singlescale

* settled supply current, the reference of the start-up time
op
let supply_op = -i(vvdd)
echo "$&supply_op" > supply_op.txt
destroy

* power-up without the tone, so the steps can be long
save i(vvdd)
let step = 1n*step_scale
tran $&step 600n
wrdata powerup.txt i(vvdd)
destroy

* the tone from the operating point that the power-up settled to
let high = @vvdd[dc]
alter @vvdd[pwl] = [ 0 $&high 1 $&high ]
alter @vin[sin] = [ 0 20m $&test_frequency ]
save v(rfout) v(src) v(vdd) i(vvdd)
let step = 2.5p*step_scale
let largest = 5p*step_scale
tran $&step 40n 0 $&largest
wrdata function.txt v(rfout) v(src) i(vvdd)

* power from the settled supply, which also carries the bias current
let supply_power = -v(vdd)*i(vvdd)
meas tran power_avg avg supply_power from=20n to=40n
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
.endc
.end
