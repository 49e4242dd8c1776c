"""Measurement and trim code for the breadthband wideband LNA."""

__version__ = "0.1.0"

# the band, the frequency of the single-frequency figures, the sign-off
# configuration and its locked corners
BAND_HZ = (3.168e9, 4.752e9)
CENTER_HZ = 4e9
CONFIG = "signoff/breadthband.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_lowrc")

# UWB channels 1 to 3 by their centres, and the channels' width
CHANNELS_HZ = (3494.4e6, 3993.6e6, 4492.8e6)
CHANNEL_WIDTH_HZ = 499.2e6
