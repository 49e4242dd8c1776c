noise bench: trim, then small-signal .noise across the band, 7.5 GHz among the points
.include ../../ip/sg13g2/breadthband_sg13g2.sp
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
set macro = sg13g2
source $ROOT/benches/trim.ctl

* 36 MHz steps, with both edges and 7.5 GHz as points
noise v(rfout) vin lin 77 $&band_low $&band_high 1

* the spectral densities, not the integrated totals that follow them
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise.txt all
.endc
.end
