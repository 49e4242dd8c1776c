noise bench: trim, then small-signal .noise across the band, 4 GHz among the points
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* 50 ohm source, ac coupled, and a noiseless 50 ohm load
vin src 0 dc 0 ac 1
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50 noisy=0

.control
set num_threads=1
set macro = sky130
source $ROOT/benches/trim.ctl

noise v(rfout) vin lin 33 2.8e9 5.2e9 1

* the spectral densities, not the integrated totals that follow them
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise.txt all
.endc
.end
