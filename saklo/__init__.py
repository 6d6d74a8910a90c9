"""Measurement and run code of the SAKLO VCO."""
