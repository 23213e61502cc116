"""Sizing tool for the rfdc RF-DC rectifier."""

__version__ = "0.1.0"
