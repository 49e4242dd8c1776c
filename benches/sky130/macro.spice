* the lower band's macro: its frequencies, the tester's supply and the trim target
* Each value also goes to the control language through .csparam, where $&name prints
* it with six significant digits, so no value may carry more.

* lower EU UWB sub-band and the test tone
.param band_low = 3.168e9
.param band_high = 4.752e9
.param test_frequency = 4e9

* UWB channels 1 to 3 by their centres, and the channels' width
.param channel1 = 3494.4e6
.param channel2 = 3993.6e6
.param channel3 = 4492.8e6
.param channel_width = 499.2e6

* WLAN blockers beside the band
.param wlan_low = 2.45e9
.param wlan_high = 5.5e9

* mu and mu' are judged over this span, whose lower end is a point of the sparam
* bench's 50 MHz grid from 0.05 GHz
.param stability_low = 0.1e9
.param stability_high = 15e9

* tester, and the transconductance that presents 50 ohm at the test tone at tt
.param tester_supply = 1.8
.param target_gm = 21.82e-3

* LS1's DC resistance at 4.4 nH, nominal metal5 and 27 C, for a sweep without RFIN
.param ls1_resistance = 9.2

.csparam band_low = {band_low}
.csparam band_high = {band_high}
.csparam test_frequency = {test_frequency}
.csparam channel1 = {channel1}
.csparam channel2 = {channel2}
.csparam channel3 = {channel3}
.csparam channel_width = {channel_width}
.csparam wlan_low = {wlan_low}
.csparam wlan_high = {wlan_high}
.csparam stability_low = {stability_low}
.csparam stability_high = {stability_high}
.csparam tester_supply = {tester_supply}
.csparam target_gm = {target_gm}
.csparam ls1_resistance = {ls1_resistance}
