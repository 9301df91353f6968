"""Ophelin sizes and lays out the lognotch filter on sky130."""
