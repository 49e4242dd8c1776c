* the upper band's macro: its frequencies, the tester's supply and the trim target
* Each value also goes to the control language through .csparam, where $&name prints
* it with six significant digits, so no value may carry more.

* band from the lower edge of UWB channel 5 to the top of the upper EU sub-band, and the test tone
.param band_low = 6.24e9
.param band_high = 8.976e9
.param test_frequency = 7.5e9

* UWB channels 5 and 9 by their centres, and the channels' width
.param channel5 = 6489.6e6
.param channel9 = 7987.2e6
.param channel_width = 499.2e6

* WLAN blockers below the band
.param wlan_low = 2.45e9
.param wlan_high = 5.5e9

* mu and mu' are judged over this span
.param stability_low = 0.1e9
.param stability_high = 30e9

* tester, and the transconductance that presents 50 ohm at the test tone at tt
.param tester_supply = 1.2
.param target_gm = 17.89e-3

* LS1's DC resistance at 1.5 nH, typical TopMetal2 and 27 C, for a sweep without RFIN
.param ls1_resistance = 1.65

.csparam band_low = {band_low}
.csparam band_high = {band_high}
.csparam test_frequency = {test_frequency}
.csparam channel5 = {channel5}
.csparam channel9 = {channel9}
.csparam channel_width = {channel_width}
.csparam wlan_low = {wlan_low}
.csparam wlan_high = {wlan_high}
.csparam stability_low = {stability_low}
.csparam stability_high = {stability_high}
.csparam tester_supply = {tester_supply}
.csparam target_gm = {target_gm}
.csparam ls1_resistance = {ls1_resistance}
