off bench: trim, then off with the bias current gated by the chip, and the wake from off
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* -30 dBm available from 50 ohm, ac coupled
vin src 0 dc 0 sin(0 20m {test_frequency})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
source $ROOT/benches/sky130/trim.ctl
set wr_vecnames
set wr_singlescale

* the tone's level when on, the reference of the wake from off
save v(rfout)
tran 5p 60n 0 10p
wrdata off_on.txt v(rfout)
destroy

* off from 100 ns: en low and the generator gated, for 20 us without the tone,
* because the reference line keeps drawing a falling current for microseconds
alterparam sleep_at=100n
alterparam sleep_for=1
alterparam gate_at=100n
alterparam gate_for=1
reset
alter @vin[sin] = [ 0 0 $&test_frequency ]
save i(vvdd) i(vibias) v(rfin) v(rfout) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
tran 1n 20u
wrdata off.txt i(vvdd) i(vibias) v(rfin) v(rfout) v(vdd) v(ibias) v(trim0) v(trim1) v(trim2) v(trim3) v(en) v(vb1_test)
destroy

* wake from the settled off state: en and the generator back at 20 ns, the tone throughout
let high = @vvdd[dc]
alter ven dc = 0
alter @ven[pulse] = [ 0 $&high 20n 100p 100p 1 2 ]
alter vgate dc = 0
alter @vgate[pulse] = [ 0 1 20n 10n 10n 1 2 ]
alter @vin[sin] = [ 0 20m $&test_frequency ]
save v(rfout) v(ensrc) v(ibias)
tran 5p 1200n 0 10p
wrdata off_wake.txt v(rfout) v(ensrc) v(ibias)
.endc
.end
