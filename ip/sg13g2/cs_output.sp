* common-source output stage

.subckt cs_output vss d1 g2 d2 p2 vddo rfout

* interstage coupling between the drain and gate tanks
xcc d1 g2 cap_cmim w=CCW l=CCW

* eight devices of six 2 um fingers, split for the same gate resistance as m1
xm2_1 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_2 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_3 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_4 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_5 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_6 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_7 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
xm2_8 d2 g2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1

* shunt-peaking load from vddo to the ld2 terminal p2
xrd2 vddo p2 vss rppd w=RD2W l=RD2L

* output blocking
xco d2 rfout cap_cmim w=COW l=COW

* estimated wire loads until the core is drawn
cwire_g2 g2 vss 15f
cwire_d2 d2 vss 15f

.ends cs_output
