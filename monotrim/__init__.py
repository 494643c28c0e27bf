"""Sizing of segmented current-steering DACs on IHP SG13G2."""
