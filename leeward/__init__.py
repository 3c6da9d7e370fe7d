"""Leeward-Bias testbench tools."""
