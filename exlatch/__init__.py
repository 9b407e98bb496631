"""Upset-hardened latch-array storage for IHP SG13G2."""

__version__ = "0.1.0"
