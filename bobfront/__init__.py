"""Analog layout primitives and the SPAD sensing front end."""

__version__ = "0.1.0.dev0"
