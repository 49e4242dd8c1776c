model bench, core: trim, then small-signal .noise at 4 GHz
.include paths.inc
.param corner_supply={vdd}
.include @ROOT@/benches/harness.inc

vvdd vdd 0 {vsupply}

* 50 ohm source, ac coupled, and a noiseless 50 ohm load
vin src 0 dc 0 ac 1
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50 noisy=0

.control
set num_threads=1
source @ROOT@/benches/trim.ctl
noise v(rfout) vin lin 1 4e9 4e9 1
set wr_vecnames
set wr_singlescale
wrdata core_noise.txt all
.endc
.end
