3 dB pi pad between a 50 ohm source and a noiseless 50 ohm load, at 27 C
* shunt 50 (K+1)/(K-1) and series 50 (K^2-1)/(2K), K = 10^(3/20)
.param rshunt=292.402179640268 rseries=17.61479400596541
vin src 0 dc 0 ac 1
rsource src in 50
rshunt1 in 0 {rshunt}
rseries in out {rseries}
rshunt2 out 0 {rshunt}
rload out 0 50 noisy=0
.temp 27
.noise v(out) vin lin 1 4e9 4e9 1
.control
set num_threads=1
run
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.txt all
.endc
.end
