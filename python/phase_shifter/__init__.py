"""Measurements of the 140 GHz phase shifter from ngspice output."""
