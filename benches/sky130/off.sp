off bench: trim, then off with the bias current gated by the chip, without a tone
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

* off from 100 ns: en low and the generator gated, for 20 us, because the
* reference line keeps drawing a falling current for microseconds
alterparam sleep_at=100n
alterparam sleep_for=1
alterparam gate_at=100n
alterparam gate_for=1
reset
save i(vvdd) i(vibias) v(rfin) v(rfout) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
let step = 10n*step_scale
tran $&step 20u
set wr_vecnames
set wr_singlescale
wrdata off.txt i(vvdd) i(vibias) v(rfin) v(rfout) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
.endc
.end
