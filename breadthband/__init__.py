"""Measurement and trim code for the breadthband wideband LNA."""

__version__ = "0.1.0"
