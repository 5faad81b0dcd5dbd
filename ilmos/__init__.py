"""ILMOS: sizing, schematic and layout of analog and RF blocks on IHP SG13G2."""

__version__ = "0.1.0"
