wake bench: trim, a 4 GHz tone through the macro, sleep, then wake with the code held
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* -30 dBm available from 50 ohm, ac coupled, all through the run
vin src 0 dc 0 sin(0 20m {test_frequency})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
source $ROOT/benches/sky130/trim.ctl

* on for 100 ns, asleep for 600 ns, then on again for 300 ns
alterparam sleep_at=100n
alterparam sleep_for=600n
reset

save v(rfout) v(ensrc) i(vvdd) i(vibias) v(rfin) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test) v(vdd)
tran 5p 1000n 0 10p
set wr_vecnames
set wr_singlescale
wrdata wake.txt v(rfout) v(ensrc) i(vvdd) i(vibias) v(rfin) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test) v(vdd)
.endc
.end
