"""Simulation: ngspice decks run at a corner of the kit's combined models.

In: a deck, a run folder and a corner. Out: the deck's .meas results (see `ngspice.run_deck`).
"""
from oxflo.sim.ngspice import CORNERS, SimError, run_deck

__all__ = ["CORNERS", "SimError", "run_deck"]
