* the chip's bias generator: a ptat current into a wide-swing cascoded nmos mirror that sinks
* the pin, run from its own supply node. enable, from 0 to 1 V, scales the ptat current, so the
* chip can gate it with a real edge. With enable low the weak-inversion mirror still leaks
* about 0.5 uA at ff and 85 C, which reaches the macro's supply through its IBIAS pin.

.subckt ibias_sink pin supply enable scale=1
bref supply ref i=50u*scale*(temper+273.15)/300.15*v(enable)
bbias supply bias i=5u*scale*(temper+273.15)/300.15*v(enable)

* The mirror runs in weak inversion, where its gate sits near 0.3 V, too low to hold the
* reference cascode in saturation. A follower lifts the reference cascode's drain by one
* gate-source voltage, which puts its drain-source voltage inside the output's range.
* small follower on 3 uA, since only the mirror's gates hang on it
xfollow supply ref gate 0 sg13_lv_nmos w=4u l=1u ng=1
rfollow gate 0 100k

* cascode bias: a replica of the cascode at its density on a diode at a quarter of the
* mirror's density, so the mirror's drains sit near 0.2 V and track its own gate voltage
xbias bias bias bias_tail 0 sg13_lv_nmos w=40u l=16u ng=2
xbias_tail bias_tail bias_tail 0 0 sg13_lv_nmos w=80u l=16u ng=4

* mirror, 3200 um2 a device: 0.12 % sigma of the pin current at tt, 0.085 % at ss_hot
xref ref_tail gate 0 0 sg13_lv_nmos w=200u l=16u ng=10
xout out_tail gate 0 0 sg13_lv_nmos w=200u l=16u ng=10

* cascodes at twice the mirror's width, so they stay saturated at 0.12 V
xref_cascode ref bias ref_tail 0 sg13_lv_nmos w=400u l=16u ng=20
xout_cascode pin bias out_tail 0 sg13_lv_nmos w=400u l=16u ng=20
.ends ibias_sink
