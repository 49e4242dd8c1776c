* common-source output stage

.subckt cs_output vss d1 g2 d2 p2 vddo rfout

* interstage coupling between the drain and gate tanks, sized for the flattest band
xcc d1 g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 48 fingers of 2 um, about 5.7 mA
xm2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=48 ad=13.92 as=14.21 pd=121.92 ps=123.86

* shunt-peaking load, rd2 from vddo to the ld2 terminal p2
xrd2 vddo p2 sky130_fd_pr__res_generic_po w=20 l=24

* output blocking, 2 pF in two cells
xco1 d2 rfout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xco2 d2 rfout sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends cs_output
