* common-gate input stage

.subckt cg_input vddl vss rfin d1 vb1

* twenty devices of two 2 um fingers. The rf model puts a fixed 40 ohm of gate
* resistance in every device whatever its finger count, and in one device of
* 40 fingers that noise alone added 1.0 to the noise factor, so m1 is split
xm1_1 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_2 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_3 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_4 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_5 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_6 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_7 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_8 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_9 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_10 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_11 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_12 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_13 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_14 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_15 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_16 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_17 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_18 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_19 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_20 d1 vb1 rfin vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* drain tank trim, 4 fF, since every fF less on d1 lets ld1 grow and its loss fall
xcd1 d1 vddl cap_cmim w=1.5u l=1.5u

* drain tank damping, 3.3 kohm, for a loaded q near 6 and a flat coupled pair
xrp1 d1 vddl vss rppd w=1u l=12.4u

* gate at rf ground, 8 pF or 2.7 ohm at 7.5 GHz, because 2 pF cost 0.4 dB of s21
* and 0.1 dB of noise figure
xcg1 vb1 vss cap_cmim w=52u l=52u
xcg2 vb1 vss cap_cmim w=52u l=52u

* estimated wire loads until the core is drawn
cwire_rfin rfin vss 20f
cwire_d1 d1 vss 15f

.ends cg_input
