* vb2 from a replica of the output device

.subckt cs_bias vddl vss ibias vb2

* mirror leg, 10 dac units from the reference gate: 125 uA, about 4.8 mA in m2
xmp vb2r ibias vddl vddl sky130_fd_pr__pfet_01v8 l=2 w=160 nf=40 ad=23.2 as=24.36 pd=185.8 ps=194.9

* replica: 2 of m2's 48 fingers, diode connected
xmr vb2r vb2r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* vb2 filter into the lg return, 11 kohm with 1.6 pF: 18 ns
xrf vb2r vb2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv1 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv2 vss vb2 sky130_fd_pr__cap_mim_m3_2 w=20 l=20

* schematic estimates, removed once the core is extracted
* replica gate and drain route, 40 um of metal2
cvb2r vb2r vss 5f
.ends cs_bias
