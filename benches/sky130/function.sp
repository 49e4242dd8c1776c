function bench: trim, power-up of the whole macro, then a -30 dBm tone at 4 GHz
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

* supply ramps from zero at the start of the transient
vvdd vdd 0 dc {vsupply} pwl(0 0 20n {vsupply})

* -30 dBm available from 50 ohm, ac coupled, from 600 ns on, once the
* reference line has settled
vin src 0 dc 0 sin(0 20m {test_frequency} 600n)
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
source $ROOT/benches/sky130/trim.ctl

* settled supply current, the reference of the start-up time
op
let supply_op = -i(vvdd)
echo "$&supply_op" > supply_op.txt
destroy

save v(rfout) v(src) v(vdd) i(vvdd)
tran 5p 660n 0 10p
set wr_vecnames
set wr_singlescale
wrdata function.txt v(rfout) v(src) i(vvdd)

* power from the settled supply, which also carries the bias current
let supply_power = -v(vdd)*i(vvdd)
meas tran power_avg avg supply_power from=640n to=660n
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
.endc
.end
