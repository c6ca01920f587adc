"""Sizing of LO-path phase-shifting blocks on IHP SG13G2."""

__version__ = "0.1.0"
