"""Sizing of ring-amplifier switched-capacitor delta-sigma loops on IHP SG13G2."""

__version__ = "0.1.0"
