function bench: trim, power-up of the whole macro, then a -30 dBm tone at 7.5 GHz
.include ../../ip/sg13g2/breadthband_sg13g2.sp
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
set macro = sg13g2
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
tran $&step 400n
wrdata powerup.txt i(vvdd)
destroy

* the tone from the operating point that the power-up settled to
let high = @vvdd[dc]
alter @vvdd[pwl] = [ 0 $&high 1 $&high ]
alter @vin[sin] = [ 0 20m $&test_frequency ]
save v(rfout) v(src) v(vdd) i(vvdd) v(xdut.vddl) v(xdut.xcore.vddo) v(xdut.d2)
let step = 1p*step_scale
let largest = 2.5p*step_scale
tran $&step 20n 0 $&largest
wrdata function.txt v(rfout) v(src) i(vvdd)

* power from the settled supply, which also carries the bias current
let supply_power = -v(vdd)*i(vvdd)
meas tran power_avg avg supply_power from=10n to=20n
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"

* rails and the output device's drain over the settled tone
meas tran vddl_v avg v(xdut.vddl) from=10n to=20n
meas tran vddo_v avg v(xdut.xcore.vddo) from=10n to=20n
meas tran m2_vds_min_v min v(xdut.d2) from=10n to=20n
let filter_drop_mv = (v(vdd)[0] - vddo_v)*1e3
echo "filter_drop_mv = $&filter_drop_mv"
.endc
.end
