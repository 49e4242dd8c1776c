* the chip's bias generator: a ptat current into a wide-swing cascoded nmos mirror that sinks
* the pin, run from its own supply node. enable, from 0 to 1 V, scales the ptat current, so the
* chip can gate it with a real edge. With enable low the weak-inversion mirror still leaks
* about 0.24 uA at ff and 85 C, which reaches the macro's supply through its IBIAS pin.

.subckt ibias_sink pin supply enable scale=1
bref supply ref i=50u*scale*(temper+273.15)/300.15*v(enable)
bbias supply bias i=20u*scale*(temper+273.15)/300.15*v(enable)

* The mirror runs in weak inversion, where its gate sits near 0.3 V, too low to hold the
* reference cascode in saturation. A follower lifts the reference cascode's drain by one
* gate-source voltage, which puts its drain-source voltage inside the output's range.
* follower on about 30 uA, so that the mirror's gates recover within tens of ns when
* the pin's step at power-up kicks them through the output devices
xfollow supply ref gate 0 sg13_lv_nmos w=4u l=1u ng=1
rfollow gate 0 10k

* The follower and the mirror close a loop through the high-impedance ref node, which
* rang at about 13 MHz with the macro's reference line on the pin. 20 pF makes ref the
* dominant pole, well below the follower's pole on the mirror's gates.
cref ref 0 20p

* cascode bias: a replica of the cascode at its density on a diode at a quarter of the
* mirror's density, so the mirror's drains sit near 0.2 V and track its own gate voltage
xbias bias bias bias_tail 0 sg13_lv_nmos w=40u l=4u ng=4
xbias_tail bias_tail bias_tail 0 0 sg13_lv_nmos w=80u l=4u ng=8

* mirror, 200 um2 a device, at a quarter of the length that first held its sigma to
* 0.12 %, because the longer devices took microseconds to recover after the pin dipped
* at power-up
xref ref_tail gate 0 0 sg13_lv_nmos w=50u l=4u ng=4
xout out_tail gate 0 0 sg13_lv_nmos w=50u l=4u ng=4

* cascodes at twice the mirror's width, so they stay saturated at 0.12 V
xref_cascode ref bias ref_tail 0 sg13_lv_nmos w=100u l=4u ng=8
xout_cascode pin bias out_tail 0 sg13_lv_nmos w=100u l=4u ng=8
.ends ibias_sink
