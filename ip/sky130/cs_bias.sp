* vb2 from a replica of the output device

.subckt cs_bias vddl vss ibias en_b vb2

* mirror leg, 16 dac units from the reference gate: about 200 uA, about 5.7 mA in m2, for the input p1db at ff_cold
* the same lvt unit as the reference, so that the two match
xmp mirror ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=256 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86

* sleep switch, a pfet because vb2r sits near 0.95 V, where an nfet from vddl barely turns on.
* w=32 costs the mirror at most 1.6 % of its current, at ss, -40 C and vddl = 1.5 V. hvt, since
* a pfet_01v8 of this size leaks about 2 uA at ff and 85 C with the mirror on behind it.
xsw vb2r en_b mirror vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8

* replica: 2 of m2's 48 fingers, diode connected
xmr vb2r vb2r vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* vb2 filter into the lg return, 11 kohm with 1.6 pF: 18 ns
xrf vb2r vb2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv1 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcv2 vss vb2 sky130_fd_pr__cap_mim_m3_2 w=20 l=20

* clamp, holds m2 off in sleep
xclamp vb2 en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cs_bias
