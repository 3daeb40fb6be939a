"""Oxflo standard cells."""
__version__ = "0.1.0"
