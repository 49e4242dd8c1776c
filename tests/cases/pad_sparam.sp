3 dB pi pad between two 50 ohm ports
.param rshunt=292.402179640268 rseries=17.61479400596541
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
rshunt1 in 0 {rshunt}
rseries in out {rseries}
rshunt2 out 0 {rshunt}
.sp lin 16 0.1e9 15.1e9
.control
set num_threads=1
run
let Rbase=50
wrs2p pad.s2p
.endc
.end
