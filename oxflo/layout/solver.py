"""CP-SAT solve."""
from ortools.sat.python import cp_model

from oxflo import template as T


class SolveError(RuntimeError):
    def __init__(self, cell: str, model: str, status: str, work: float, text: str | None = None):
        super().__init__(text or f"{cell}: CP-SAT model '{model}' ended {status} "
                                 f"after {work:.3f} deterministic work units; no layout is written")
        self.cell, self.model, self.status, self.work = cell, model, status, work
        self.variables = self.constraints = 0     # model size, where the caller knows it


def solve(model: cp_model.CpModel, limit: float, cell: str, name: str,
          allow_infeasible: bool = False, fixed_search: bool = False, params=None):
    solver = cp_model.CpSolver()
    if fixed_search:
        solver.parameters.search_branching = solver.parameters.FIXED_SEARCH
    for key, value in (params or {}).items():
        setattr(solver.parameters, key, value)
    solver.parameters.num_workers = T.SOLVER_WORKERS
    solver.parameters.random_seed = T.SOLVER_SEED
    solver.parameters.max_deterministic_time = float(limit)
    solver.parameters.max_time_in_seconds = 1e9   # no limit by seconds
    st = solver.Solve(model)
    status = solver.StatusName(st)
    work = solver.ResponseProto().deterministic_time

    # Treat FEASIBLE as a failure. It is the best found when the limit stopped the search, and
    # no best-so-far layout is ever written.
    if status == "OPTIMAL":
        return status, solver
    if status == "INFEASIBLE" and allow_infeasible:
        return status, solver
    raise SolveError(cell, name, status, work)
