.subckt trim_dac vddl vss ibias trim0 trim1 trim2 trim3 en iout en_b

* reference diode, four units so each unit carries ibias/4
* unit: lvt, so the pin sits at least 0.6 V above vss at ss, -40 C and 1.62 V, where
* pfet_01v8 left it at 0.26 V and the chip's cascoded sink needs 0.4 to 0.5 V. l=4
* because lvt at l=2 gave a current sigma of 1.1 %, against 0.56 % at l=4. w/l=4 keeps
* vdsat at 0.37 V or less, with 0.45 V or more across each unit at the slow corners.
xref1 ibias ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref2 ibias ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref3 ibias ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xref4 ibias ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* fixed units
* each goes through a switch that is on while en is high, sized as the steering pfets
* below, so every unit sees the same drain voltage
xfixed1 fixed1 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed2 fixed2 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed3 fixed3 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed4 fixed4 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed5 fixed5 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed6 fixed6 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed7 fixed7 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed8 fixed8 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed9 fixed9 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfixed_switch1 iout en_b fixed1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch2 iout en_b fixed2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch3 iout en_b fixed3 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch4 iout en_b fixed4 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch5 iout en_b fixed5 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch6 iout en_b fixed6 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch7 iout en_b fixed7 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch8 iout en_b fixed8 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xfixed_switch9 iout en_b fixed9 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* enable inverters, on vddl like the trim bits
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xen_inv_p en_b en vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_buf_n en_on en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xen_buf_p en_on en_b vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit inverters and steering gates, minimum size since the code is static
* trim high may sit 0.1 V above vddl, which only turns the input pfet off harder.
* with en low both nands go high, so the out and dump switches of every unit open.

xinv0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv0_p trim0_b trim0 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout0_na out0_b trim0 out0_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout0_nb out0_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout0_pa out0_b trim0 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout0_pb out0_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump0_na dump0_b trim0_b dump0_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump0_nb dump0_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump0_pa dump0_b trim0_b vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump0_pb dump0_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv1_p trim1_b trim1 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout1_na out1_b trim1 out1_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout1_nb out1_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout1_pa out1_b trim1 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout1_pb out1_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump1_na dump1_b trim1_b dump1_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump1_nb dump1_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump1_pa dump1_b trim1_b vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump1_pb dump1_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv2_p trim2_b trim2 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2_na out2_b trim2 out2_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout2_nb out2_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout2_pa out2_b trim2 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2_pb out2_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump2_na dump2_b trim2_b dump2_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump2_nb dump2_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump2_pa dump2_b trim2_b vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump2_pb dump2_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv3_p trim3_b trim3 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout3_na out3_b trim3 out3_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout3_nb out3_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xout3_pa out3_b trim3 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout3_pb out3_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump3_na dump3_b trim3_b dump3_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump3_nb dump3_stack en_on vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdump3_pa dump3_b trim3_b vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump3_pb dump3_b en_on vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched units
* steering pfets: the gate is at 0 V and the source near 1 V with the body at vddl,
* so overdrive is small. w=4 at l=0.15 holds the on drop to 70 mV at vddl = 1.5 V
* (under 200 mV at 1.8 V and -40 C). The dump side self-biases at 0.8 to 1.1 V, so a
* dumped unit stays saturated and close to its output operating point.
* They are hvt because in sleep the units stay on behind them, and a pfet_01v8 switch at
* l=0.15 leaks about 250 nA at ff and 85 C, and with the mirror's switch they drew 7.5 uA there.

* bit 0, 1 unit
xbit0_unit1 bit0_1 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit0_out1 iout out0_b bit0_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit0_dump1 vss dump0_b bit0_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 1, 2 units
xbit1_unit1 bit1_1 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit1_unit2 bit1_2 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit1_out1 iout out1_b bit1_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit1_dump1 vss dump1_b bit1_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit1_out2 iout out1_b bit1_2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit1_dump2 vss dump1_b bit1_2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 2, 4 units
xbit2_unit1 bit2_1 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit2_unit2 bit2_2 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit2_unit3 bit2_3 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit2_unit4 bit2_4 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit2_out1 iout out2_b bit2_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_dump1 vss dump2_b bit2_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_out2 iout out2_b bit2_2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_dump2 vss dump2_b bit2_2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_out3 iout out2_b bit2_3 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_dump3 vss dump2_b bit2_3 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_out4 iout out2_b bit2_4 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit2_dump4 vss dump2_b bit2_4 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 3, 8 units
xbit3_unit1 bit3_1 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit2 bit3_2 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit3 bit3_3 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit4 bit3_4 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit5 bit3_5 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit6 bit3_6 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit7 bit3_7 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_unit8 bit3_8 ibias vddl vddl sky130_fd_pr__pfet_01v8_lvt l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xbit3_out1 iout out3_b bit3_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump1 vss dump3_b bit3_1 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out2 iout out3_b bit3_2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump2 vss dump3_b bit3_2 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out3 iout out3_b bit3_3 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump3 vss dump3_b bit3_3 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out4 iout out3_b bit3_4 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump4 vss dump3_b bit3_4 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out5 iout out3_b bit3_5 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump5 vss dump3_b bit3_5 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out6 iout out3_b bit3_6 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump6 vss dump3_b bit3_6 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out7 iout out3_b bit3_7 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump7 vss dump3_b bit3_7 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_out8 iout out3_b bit3_8 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbit3_dump8 vss dump3_b bit3_8 vddl sky130_fd_pr__pfet_01v8_hvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends trim_dac
