wake bench: trim, a 4 GHz tone through the macro, then the wake from a settled sleep with the code held
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* -30 dBm available from 50 ohm, ac coupled, all through both runs
vin src 0 dc 0 sin(0 20m {test_frequency})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sky130
source $ROOT/benches/trim.ctl
set wr_vecnames
set wr_singlescale

* the tone's level when on, the reference of the wake
save v(rfout)
let step = 2.5p*step_scale
let largest = 5p*step_scale
tran $&step 60n 0 $&largest
wrdata wake_on.txt v(rfout)
destroy

* from the operating point in sleep, en rises at 20 ns
let high = @vvdd[dc]
alter ven dc = 0
alter @ven[pulse] = [ 0 $&high 20n 100p 100p 1 2 ]
save v(rfout) v(ensrc) i(vvdd) v(rfin) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
tran $&step 260n 0 $&largest
wrdata wake.txt v(rfout) v(ensrc) i(vvdd) v(rfin) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
.endc
.end
