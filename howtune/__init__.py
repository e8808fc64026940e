"""Howtune: sizing and sign-off of SiGe low-noise amplifiers on IHP SG13G2."""

__version__ = "0.1.0"
