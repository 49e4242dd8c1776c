compression bench: trim, then a 7.5 GHz tone stepping up through compression in one transient
.include ../../ip/sg13g2/breadthband_sg13g2.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* available power from 50 ohm, ac coupled: -36 dBm for the small-signal gain,
* then -20 to -8 dBm in 2 dB steps around every corner's compression point.
* each level holds for a dwell of whole periods and changes where the sine
* crosses zero, and the bias carries over from one level to the next.
.param dwell=6n first_dbm=-36 lowest_dbm=-20 step_db=2 levels=8
.csparam dwell={dwell} levels={levels}
bsource src 0 v = sqrt(0.4*pwr(10, (time < {dwell} ? {first_dbm} : {lowest_dbm} + {step_db}*(min(floor(time/{dwell}), {levels} - 1) - 1))/10)) * sin(2*pi*{test_frequency}*time)
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sg13g2
source $ROOT/benches/trim.ctl

save v(rfout) v(src)
let stop = dwell*levels
let step = 1.25p*step_scale
let largest = 2.5p*step_scale
tran $&step $&stop 0 $&largest
set wr_vecnames
set wr_singlescale
wrdata compression.txt v(rfout) v(src)

* the end of each level's dwell, over whose last periods the post script reads
* the source and the output
echo "index,end_s" > levels.csv
let index = 0
while index < levels
  let end_s = dwell*(index + 1)
  echo "$&index,$&end_s" >> levels.csv
  let index = index + 1
end
.endc
.end
