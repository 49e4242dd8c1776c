* common-gate input stage

.subckt cg_input vddl vss rfin d1 vb1 body

* 52 fingers of 2 um, contacted at both ends, because the kit's model has no gate resistance
xm1 d1 vb1 rfin body sky130_fd_pr__nfet_01v8 l=0.15 w=104 nf=52 ad=15.08 as=15.37 pd=132.08 ps=134.02

* drain tank: no de-q resistor, because ld1's loss and m1 load it enough and a
* resistor of 11 kohm cost 0.27 dB of noise figure at ss_hot
* cd1 trims the drain tank, which ld1, m1 and cc already nearly fill
xcd1 d1 vddl sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate held at rf ground, 1.6 pF or 25 ohm at 4 GHz
xcg1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcg2 vss vb1 sky130_fd_pr__cap_mim_m3_2 w=20 l=20

* body filter with the res_high_po in cg_bias, so gmb adds to the input conductance
xcb1 body vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb2 vss body sky130_fd_pr__cap_mim_m3_2 w=20 l=20

.ends cg_input
