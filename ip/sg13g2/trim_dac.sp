.subckt trim_dac vddl vss ibias trim0 trim1 trim2 trim3 en iout en_b

* reference diode, four units, so that a unit carries ibias/4
* w/l = 8 holds the source-gate voltage to 0.58 V at ss, -40 C with ibias at 110 %,
* where the pin must stay 0.4 V above vss. l = 2u for matching.
xref1 ibias ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xref2 ibias ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xref3 ibias ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xref4 ibias ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4

* fixed units
* each has its own switch, sized as the steering ones, so that every unit sees the same
* drain voltage
xfixed1 fixed1 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed2 fixed2 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed3 fixed3 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed4 fixed4 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed5 fixed5 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed6 fixed6 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed7 fixed7 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed8 fixed8 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed9 fixed9 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed10 fixed10 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed11 fixed11 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed12 fixed12 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xfixed_switch1 iout en_b fixed1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch2 iout en_b fixed2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch3 iout en_b fixed3 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch4 iout en_b fixed4 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch5 iout en_b fixed5 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch6 iout en_b fixed6 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch7 iout en_b fixed7 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch8 iout en_b fixed8 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch9 iout en_b fixed9 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch10 iout en_b fixed10 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch11 iout en_b fixed11 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xfixed_switch12 iout en_b fixed12 vddl sg13_lv_pmos w=1u l=0.13u ng=1

* enable
xen_inv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_inv_p en_b en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xen_buf_n en_on en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_buf_p en_on en_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* bit drivers
* with en low both nands of a bit go high, so the unit's out and dump switches open

xinv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0_p trim0_b trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout0_na out0_b trim0 out0_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout0_nb out0_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout0_pa out0_b trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout0_pb out0_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump0_na dump0_b trim0_b dump0_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump0_nb dump0_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump0_pa dump0_b trim0_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump0_pb dump0_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

xinv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1_p trim1_b trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout1_na out1_b trim1 out1_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout1_nb out1_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout1_pa out1_b trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout1_pb out1_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump1_na dump1_b trim1_b dump1_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump1_nb dump1_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump1_pa dump1_b trim1_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump1_pb dump1_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

xinv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2_p trim2_b trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout2_na out2_b trim2 out2_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout2_nb out2_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout2_pa out2_b trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout2_pb out2_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump2_na dump2_b trim2_b dump2_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump2_nb dump2_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump2_pa dump2_b trim2_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump2_pb dump2_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

xinv3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3_p trim3_b trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout3_na out3_b trim3 out3_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout3_nb out3_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout3_pa out3_b trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xout3_pb out3_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump3_na dump3_b trim3_b dump3_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump3_nb dump3_stack en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump3_pa dump3_b trim3_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdump3_pb dump3_b en_on vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* switched units
* w = 1u drops under 0.1 V at the slow corners with ibias at 110 %, which leaves a unit
* 0.22 V or more at the top code. each switch leaks about 4 nA at ff, 85 C in sleep, with
* its unit on behind it. a dumped unit's drain self-biases within 60 mV of iout's.

* bit 0, 1 unit
xbit0_unit1 bit0_1 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit0_out1 iout out0_b bit0_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit0_dump1 vss dump0_b bit0_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1

* bit 1, 2 units
xbit1_unit1 bit1_1 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit1_unit2 bit1_2 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit1_out1 iout out1_b bit1_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_dump1 vss dump1_b bit1_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_out2 iout out1_b bit1_2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit1_dump2 vss dump1_b bit1_2 vddl sg13_lv_pmos w=1u l=0.13u ng=1

* bit 2, 4 units
xbit2_unit1 bit2_1 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit2_unit2 bit2_2 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit2_unit3 bit2_3 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit2_unit4 bit2_4 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit2_out1 iout out2_b bit2_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_dump1 vss dump2_b bit2_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_out2 iout out2_b bit2_2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_dump2 vss dump2_b bit2_2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_out3 iout out2_b bit2_3 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_dump3 vss dump2_b bit2_3 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_out4 iout out2_b bit2_4 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit2_dump4 vss dump2_b bit2_4 vddl sg13_lv_pmos w=1u l=0.13u ng=1

* bit 3, 8 units
xbit3_unit1 bit3_1 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit2 bit3_2 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit3 bit3_3 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit4 bit3_4 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit5 bit3_5 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit6 bit3_6 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit7 bit3_7 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_unit8 bit3_8 ibias vddl vddl sg13_lv_pmos w=16u l=2u ng=4
xbit3_out1 iout out3_b bit3_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump1 vss dump3_b bit3_1 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out2 iout out3_b bit3_2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump2 vss dump3_b bit3_2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out3 iout out3_b bit3_3 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump3 vss dump3_b bit3_3 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out4 iout out3_b bit3_4 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump4 vss dump3_b bit3_4 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out5 iout out3_b bit3_5 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump5 vss dump3_b bit3_5 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out6 iout out3_b bit3_6 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump6 vss dump3_b bit3_6 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out7 iout out3_b bit3_7 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump7 vss dump3_b bit3_7 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_out8 iout out3_b bit3_8 vddl sg13_lv_pmos w=1u l=0.13u ng=1
xbit3_dump8 vss dump3_b bit3_8 vddl sg13_lv_pmos w=1u l=0.13u ng=1

.ends trim_dac
