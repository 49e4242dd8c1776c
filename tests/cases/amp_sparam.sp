resistive amplifier with a feedback resistor, trimmed and untrimmed
* port 1 sees rin, a transconductance gm drives rout at port 2 and rfb
* feeds back from port 2 to port 1
.param gm=0.2 rin=60 rout=45 rfb=2k
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
rin in 0 {rin}
gamp out 0 in 0 {gm}
rout out 0 {rout}
rfb in out {rfb}
.sp lin 31 0.1e9 15.1e9
.control
set num_threads=1
run
let Rbase=50
wrs2p trimmed.s2p
alterparam gm=0.1
alterparam rin=40
reset
run
let Rbase=50
wrs2p untrimmed.s2p
.endc
.end
