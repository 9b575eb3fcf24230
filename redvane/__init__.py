"""Redvane: residence-time fluxgate readout on IHP SG13G2."""
