.subckt cg_bias vss iout en_b vb1 vb1_test

* replica, 6 fingers against m1's 40, diode connected on the dac current. m1 runs
* near its drain at vddl and carries about 1.2 times the finger ratio through dibl
xreplica iout iout vss vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1

* vb1 filter, 3 kohm into m1's 8 pF gate decoupling: 25 ns at tt
* rppd rather than rhigh, so that the time constant at ff, -40 C is only 10 % longer
xfilter iout vb1 vss rppd w=1u l=11.3u

* test pin, for a voltmeter only
xtest vb1 vb1_test vss rppd w=1u l=38u

* clamp, holds m1 off in sleep
xclamp vb1 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends cg_bias
