"""CP-SAT solver rules (architecture section 5.5), in one place.

In: a CpModel, a limit in deterministic work units, the cell and model names. Out: the status
name and the solver. One worker, a fixed seed, limits by deterministic work (never seconds).
A model with an objective must end OPTIMAL. A satisfaction model ends OPTIMAL (a solution) or
INFEASIBLE (a proof), which the caller may use; FEASIBLE after a limit, UNKNOWN and
MODEL_INVALID raise SolveError naming the cell, the model and the status.
"""
from ortools.sat.python import cp_model

from oxflo import template as T


class SolveError(RuntimeError):
    def __init__(self, cell: str, model: str, status: str, work: float):
        super().__init__(f"{cell}: CP-SAT model '{model}' ended {status} "
                         f"after {work:.3f} deterministic work units; no layout is written")
        self.cell, self.model, self.status, self.work = cell, model, status, work


def solve(model: cp_model.CpModel, limit: float, cell: str, name: str,
          need_optimal: bool = True, allow_infeasible: bool = False, fixed_search: bool = False):
    sv = cp_model.CpSolver()
    if fixed_search:
        sv.parameters.search_branching = sv.parameters.FIXED_SEARCH
    sv.parameters.num_workers = T.SOLVER_WORKERS
    sv.parameters.random_seed = T.SOLVER_SEED
    sv.parameters.max_deterministic_time = float(limit)
    sv.parameters.max_time_in_seconds = 1e9   # no limit by seconds
    st = sv.Solve(model)
    status = sv.StatusName(st)
    work = sv.ResponseProto().deterministic_time
    if status == "OPTIMAL":
        return status, sv
    if status == "INFEASIBLE" and allow_infeasible:
        return status, sv
    raise SolveError(cell, name, status, work)
