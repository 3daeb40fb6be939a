"""Oxflo: sized and generated SKY130 flip-flop cells on a 3.33 um template."""
__version__ = "0.1.0"
