.subckt cs_bias vddl vss ibias en_b vb2

* mirror leg, 16 of the dac's units from the reference gate: 200 uA, about 5 mA in m2.
* 20 units gained 0.1 dB of noise figure but left mu under 1 at ff_cold_lowrc
xmirror mirror ibias vddl vddl sg13_lv_pmos w=256u l=2u ng=64

* sleep switch
* w = 24u drops about 60 mV at ss, 85 C with ibias at 110 %, where the mirror is left
* 0.2 V and runs a few percent short. a wider switch adds 4 nA/um of leakage at ff, 85 C.
xswitch replica en_b mirror vddl sg13_lv_pmos w=24u l=0.13u ng=12

* replica, 2 of m2's 48 fingers, diode connected
xreplica replica replica vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* vb2 filter, 2.5 kohm with 8 pF: 22 ns at tt with m2's gate. vb2 is lg's cold end,
* and 2 pF there (11 ohm at 7.5 GHz) cost 1.5 dB of s21 at the band's lower edge
xfilter replica vb2 vss rppd w=1u l=9.3u
xcap1 vb2 vss cap_cmim w=52u l=52u
xcap2 vb2 vss cap_cmim w=52u l=52u

* clamp, holds m2 off in sleep
xclamp vb2 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends cs_bias
