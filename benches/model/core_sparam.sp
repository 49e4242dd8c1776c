model bench, core: trim, then s-parameters over the span the model is fitted on
.include paths.inc
.param corner_supply={vdd}
.include @ROOT@/benches/harness.inc

vvdd vdd 0 {vsupply}

* 50 ohm ports, the input ac coupled as on the tester
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 10p
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
source @ROOT@/benches/trim.ctl
sp lin 201 2e9 6e9
let Rbase = 50
wrs2p core.s2p
.endc
.end
