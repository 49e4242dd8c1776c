* vb1 from a replica of the input device

.subckt cg_bias vss vb1r en_b vb1 vb1_test body

* replica: 6 of m1's 52 fingers, in m1's p-well, diode connected on the dac current
xmr vb1r vb1r vss body sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* vb1 filter, 22 kohm with the 1.6 pF gate decoupling in cg_input: 35 ns
* it also sets the wake from sleep, so more decoupling must come with a smaller resistor
xrf vb1r vb1 vss sky130_fd_pr__res_high_po w=0.35 l=20

* test pin, for a voltmeter only
xrt vb1 vb1_test vss sky130_fd_pr__res_high_po w=0.35 l=10

* one body net for m1 and the replica, tied down through 11 kohm
xrb body vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* clamp, holds m1 off in sleep
xclamp vb1 en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cg_bias
