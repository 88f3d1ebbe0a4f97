"""Characterisation of the stqa cells in ngspice (Liberty and Verilog views)."""
