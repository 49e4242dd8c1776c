model bench, model: s-parameters on the sparam bench's grids
.include model_paths.inc
.include model.params
.include @BENCHES@/macro.spice

.control
pre_osdi @OSDI@
.endc

nlna rfin rfout 0 breadthband_fit
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 300 0.05e9 $&stability_high
let Rbase = 50
wrs2p model.s2p
sp lin 496 $&band_low $&band_high
let Rbase = 50
wrs2p model_band.s2p
.endc
.end
