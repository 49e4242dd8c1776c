* common-gate input stage

.subckt cg_input vddl vss rfin d1 vb1 body

* 24 fingers of 2 um, contacted at both ends, because the kit's model has no gate resistance
xm1 d1 vb1 rfin body sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=24 ad=6.96 as=7.25 pd=60.96 ps=62.9

* drain tank: rd1 lowers the q of ld1 to widen the band
xrd1 vddl d1 vss sky130_fd_pr__res_high_po w=1 l=2.8
* cd1 trims the drain tank, which ld1, m1 and cc already nearly fill
xcd1 d1 vddl sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate held at rf ground, 1.6 pF or 25 ohm at 4 GHz
xcg1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcg2 vss vb1 sky130_fd_pr__cap_mim_m3_2 w=20 l=20

* body filter with the res_high_po in cg_bias, so gmb adds to the input conductance
xcb1 body vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb2 vss body sky130_fd_pr__cap_mim_m3_2 w=20 l=20

* schematic estimates, removed once the core is extracted
* isolated p-well over deep n-well, 60 x 20 um at about 0.1 fF/um2 with its sidewall
cpw body vddl 130f
* rfin route from the pad edge to m1's sources, 60 um of metal4
crfin rfin vss 8f
* d1 route to the ld1 terminal and cc, 60 um of metal4
cd1wire d1 vss 8f
* cd1 bottom plate, 9 um2 of metal3 and its fringe
cd1bot vddl vss 1f
* rd1 body over field oxide, 3 um2 at 0.106 fF/um2
crd1 d1 vss 0.3f
.ends cg_input
