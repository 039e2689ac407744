"""Sizing of the receive side of a capacitive ultrasound front end on SG13G2."""

__version__ = "0.1.0"
