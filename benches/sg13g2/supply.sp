supply bench: trim, then the transfer from the vdd pin to the loaded output
.include ../../ip/sg13g2/breadthband_sg13g2.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 dc {vsupply} ac 1

* quiet 50 ohm source, ac coupled, and the 50 ohm load
vin src 0 dc 0 ac 0
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sg13g2
source $ROOT/benches/trim.ctl

ac dec 40 10meg 1g
let transfer = db(v(rfout))
let worst = vecmax(transfer)
echo "ripple_gain_max_db = $&worst"
set wr_vecnames
set wr_singlescale
wrdata supply.txt transfer
.endc
.end
