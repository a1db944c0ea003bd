"""Analog layout primitives and the SPAD sensing front end."""

from pathlib import Path

__version__ = "0.1.0.dev0"

ROOT = Path(__file__).resolve().parent.parent
