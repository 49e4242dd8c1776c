sleep bench: trim, then en low with the bias current still on, without a tone
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* the source stays in place, silent, so rfin sees its usual 50 ohm
vin src 0 dc 0
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sky130
source $ROOT/benches/trim.ctl

* on for 20 ns, then asleep for 600 ns
alterparam sleep_at=20n
alterparam sleep_for=1
reset

save i(vvdd) i(vibias) v(ensrc) v(rfin) v(rfout) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
let step = 0.2n*step_scale
tran $&step 620n
set wr_vecnames
set wr_singlescale
wrdata sleep.txt i(vvdd) i(vibias) v(ensrc) v(rfin) v(rfout) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
.endc
.end
