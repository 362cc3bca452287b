"""Measurements of the kilna LNA from ngspice sweeps."""
