resistive amplifier with a feedback resistor, trimmed and untrimmed
* port 1 sees rin, a transconductance gm drives rout and cout at port 2 and rfb
* feeds back from port 2 to port 1
.param gm=0.2 rin=60 rout=45 rfb=2k cout=0
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
rin in 0 {rin}
gamp out 0 in 0 {gm}
rout out 0 {rout}
cout out 0 {cout}
rfb in out {rfb}
.control
set num_threads=1
sp lin 300 0.05e9 15e9
let Rbase=50
wrs2p trimmed.s2p
sp lin 496 3.168e9 4.752e9
let Rbase=50
wrs2p band.s2p
alterparam gm=0.1
alterparam rin=40
reset
sp lin 496 3.168e9 4.752e9
let Rbase=50
wrs2p band_untrimmed.s2p
.endc
.end
