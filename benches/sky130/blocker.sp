blocker bench: trim, then a -40 dBm tone at 4 GHz alone and beside a WLAN blocker
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* tone and blocker in series behind 50 ohm, ac coupled, the blocker set by each run below
.param tone_dbm=-40
vtone tone 0 dc 0 sin(0 {sqrt(0.4*pwr(10, tone_dbm/10))} {test_frequency})
vblocker src tone dc 0 sin(0 0 {wlan_high})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sky130
source $ROOT/benches/trim.ctl

* every tone is a multiple of 50 MHz, so a 20 ns window holds whole periods of
* each. Five windows, 100 ns or about three times the 35 ns vb1 filter, let the
* shift that a blocker makes in the bias settle, and the post script fails a run
* whose tone moves from the fourth window to the fifth. ngspice keeps its first
* point one step after the start time, so the record starts half a window early.
* The step is 4000 to a window (5 ps). A run at tt on the extracted core with half
* the step moved the gain lost by 0.005 dB at most and the tone's gain by 0.03 dB.
save v(rfout) v(src)
set wr_vecnames
set wr_singlescale

tran 5p 100n 50n 5p
wrdata tone_alone.txt v(rfout) v(src)
destroy

* -25 dBm available at 5.5 GHz
let peak = sqrt(0.4*exp(-25*ln(10)/10))
alter @vblocker[sin] = [ 0 $&peak $&wlan_high ]
tran 5p 100n 50n 5p
wrdata blocker_5g5.txt v(rfout) v(src)
destroy

* -20 dBm available at 2.45 GHz
let peak = sqrt(0.4*exp(-20*ln(10)/10))
alter @vblocker[sin] = [ 0 $&peak $&wlan_low ]
tran 5p 100n 50n 5p
wrdata blocker_2g45.txt v(rfout) v(src)
destroy
.endc
.end
