"""Sizing tool for passive CMOS mixers in IHP SG13G2."""

__version__ = "0.1.0"
