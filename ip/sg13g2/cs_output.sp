* common-source output stage

.subckt cs_output vss d1 g2 vb2 d2 p2 vddo rfout

* interstage coupling, 92 fF, about a quarter of either tank's capacitance
xcc d1 g2 cap_cmim w=7.8u l=7.8u

* gate tank damping, 1.4 kohm to the decoupled vb2. With 2.4 kohm the output port
* showed negative resistance at 6.2 GHz at ff_cold_lowrc, where the spirals' q is highest
xrp2 g2 vb2 vss rppd w=1u l=5u

* 24 devices of two 2 um fingers, split for the same gate resistance as m1
xm2_1 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_2 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_3 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_4 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_5 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_6 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_7 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_8 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_9 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_10 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_11 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_12 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_13 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_14 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_15 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_16 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_17 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_18 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_19 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_20 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_21 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_22 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_23 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_24 d2 g2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* shunt-peaking load from vddo to the ld2 terminal p2
xrd2 vddo p2 vss rppd w=20u l=4.4u

* output blocking, 2 pF. 3.5 pF passed more of the supply's ripple at 280 MHz
xco d2 rfout cap_cmim w=36.5u l=36.5u

* estimated wire loads until the core is drawn
cwire_g2 g2 vss 15f
cwire_d2 d2 vss 15f

.ends cs_output
