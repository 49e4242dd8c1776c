model bench, model: small-signal .noise at 4 GHz
.include model_paths.inc
.include model.params
.include @BENCHES@/macro.spice

.control
pre_osdi @OSDI@
.endc

nlna rfin rfout 0 breadthband_fit
vin src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50 noisy=0

.control
set num_threads=1
noise v(rfout) vin lin 1 $&test_frequency $&test_frequency 1
set wr_vecnames
set wr_singlescale
wrdata model_noise.txt all
.endc
.end
