"""ngspice simulation."""
from oxflo.sim.ngspice import CORNERS, SimError, run_deck

__all__ = ["CORNERS", "SimError", "run_deck"]
