"""Sizing and drawing of current-input front ends on IHP SG13G2."""

__version__ = "0.1.0"
