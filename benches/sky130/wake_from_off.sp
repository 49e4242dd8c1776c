wake from off bench: trim, the tone's level when on, then the wake from the settled off state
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
set macro = sky130
source $ROOT/benches/trim.ctl
set wr_vecnames
set wr_singlescale

* the tone's level when on, the reference of the wake from off
save v(rfout)
tran 5p 60n 0 10p
wrdata wake_from_off_on.txt v(rfout)
destroy

* wake from the settled off state: en and the generator back at 20 ns, the tone throughout
let high = @vvdd[dc]
alter ven dc = 0
alter @ven[pulse] = [ 0 $&high 20n 100p 100p 1 2 ]
alter vgate dc = 0
alter @vgate[pulse] = [ 0 1 20n 10n 10n 1 2 ]
save v(rfout) v(ensrc) v(ibias)
tran 5p 1200n 0 10p
wrdata wake_from_off.txt v(rfout) v(ensrc) v(ibias)
.endc
.end
