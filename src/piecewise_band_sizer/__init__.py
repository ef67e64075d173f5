"""Embedded split-band amplifier sizer for IHP SG13G2."""

__version__ = "0.1.0"
