"""CP-SAT placement."""
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from oxflo import template as T
from oxflo.circuits.model import Circuit
from oxflo.layout.solver import SolveError, solve
from oxflo.rules import load_rules

# Pitches in Magic units (0.005 um), from the rule table (rules/sky130.toml):
_R = load_rules()

_u = T.to_dbu


# gate centre to contact centre: half a gate, licon.11, half a contact (0.075 + 0.05 + 0.085)
G2C = _u(_R["poly.1a"] / 2 + _R["licon.11"] + _R["licon.1"] / 2)
# two contacted gates with their poly contact pads in one track row: the pad
# (licon.1 + 2 licon.8) and poly.2 (0.27 + 0.21)
GATE_PITCH = _u(_R["licon.1"] + 2 * _R["licon.8"] + _R["poly.2"])
# two end contact columns of separate islands as distinct li1 lanes: li.1 + li.3
C2C_LI = _u(_R["li.1"] + _R["li.3"])
# two end contact columns whose islands keep diff/tap.3: 0.27 + 2 (licon.1 / 2 + licon.5a)
C2C_DIFF = _u(_R["difftap.3"] + 2 * (_R["licon.1"] / 2 + _R["licon.5a"]))
# a last gate to the cell edge: G2C, half a contact, licon.5a, half of diff/tap.3
EDGE = G2C + _u(_R["licon.1"] / 2 + _R["licon.5a"] + _R["difftap.3"] / 2)
SITE = _u(T.SITE_WIDTH)

PLACE_LIMIT = 20.0     # deterministic work units per solve


@dataclass(frozen=True)
class Finger:
    name: str          # device name, with "#i" for the i-th finger
    device: str
    row: str           # "N" or "P"
    kind: str
    gate: str
    src: str
    drn: str
    w: float

    @property
    def signature(self):
        return (self.row, self.kind, self.gate, self.src, self.drn, self.w)


@dataclass
class Placement:
    cell: str
    fingers: list[Finger]
    slot: dict[str, int]           # finger name -> slot
    flip: dict[str, bool]          # True: drain on the left
    share: dict[tuple[str, int], bool]   # (row, s) -> shares diffusion with slot s+1
    gate_x: list[int]              # per used slot, Magic units
    sites: int
    breaks: int
    work: list[float] = field(default_factory=list)   # deterministic work of each solve

    def at(self, row: str, s: int):
        for f in self.fingers:
            if f.row == row and self.slot[f.name] == s:
                return f
        return None

    def left_net(self, f: Finger) -> str:
        return f.drn if self.flip[f.name] else f.src

    def right_net(self, f: Finger) -> str:
        return f.src if self.flip[f.name] else f.drn

    @property
    def width_um(self) -> float:
        return round(self.sites * T.SITE_WIDTH, 3)


def fingers_of(circuit: Circuit) -> list[Finger]:
    out = []
    for d in circuit.devices:
        ws = d.finger_widths()
        for i, w in enumerate(ws):
            name = d.name if len(ws) == 1 else f"{d.name}#{i}"
            out.append(Finger(name, d.name, T.ROW_OF[d.kind], d.kind, d.g, d.s, d.d, w))
    return out


def least_islands(fingers) -> int:
    """The fewest diffusion islands that can hold these fingers of one row: per connected group
    of source/drain nets, half its odd-degree nets, and at least one."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    degree = {}
    for f in fingers:
        parent[find(f.src)] = find(f.drn)
        for n in (f.src, f.drn):
            degree[n] = degree.get(n, 0) + 1
    groups = {}
    for n, d in degree.items():
        groups.setdefault(find(n), []).append(d % 2)
    return sum(max(1, sum(odd) // 2) for odd in groups.values())


class PlaceModel:
    """The CP-SAT placement model of one cell; constraints are added by named functions."""

    def __init__(self, circuit: Circuit, fingers: list[Finger]):
        self.circuit = circuit
        self.f = fingers
        self.rows = ("N", "P")
        self.S = max(1, len(fingers))
        m = self.m = cp_model.CpModel()
        S = self.S
        nets = sorted({x for f in fingers for x in (f.src, f.drn)})
        self.net_id = {n: i + 1 for i, n in enumerate(nets)}
        self.a = {(f.name, s): m.NewBoolVar(f"a[{f.name},{s}]") for f in fingers for s in range(S)}
        self.flip = {f.name: m.NewBoolVar(f"flip[{f.name}]") for f in fingers}
        for f in fingers:
            m.AddExactlyOne(self.a[f.name, s] for s in range(S))
        self.occ, self.L, self.R = {}, {}, {}
        for r in self.rows:
            fr = [f for f in fingers if f.row == r]
            for s in range(S):
                occ = m.NewBoolVar(f"occ[{r},{s}]")
                m.Add(sum(self.a[f.name, s] for f in fr) == occ)
                self.occ[r, s] = occ
                L = m.NewIntVar(0, len(nets), f"L[{r},{s}]")
                R = m.NewIntVar(0, len(nets), f"R[{r},{s}]")
                zl, zr = [], []
                for f in fr:
                    z0 = m.NewBoolVar("")
                    z1 = m.NewBoolVar("")
                    m.AddBoolAnd([self.a[f.name, s], self.flip[f.name].Not()]).OnlyEnforceIf(z0)
                    m.AddBoolOr([self.a[f.name, s].Not(), self.flip[f.name]]).OnlyEnforceIf(z0.Not())
                    m.AddBoolAnd([self.a[f.name, s], self.flip[f.name]]).OnlyEnforceIf(z1)
                    m.AddBoolOr([self.a[f.name, s].Not(), self.flip[f.name].Not()]).OnlyEnforceIf(z1.Not())
                    zl += [(z0, self.net_id[f.src]), (z1, self.net_id[f.drn])]
                    zr += [(z0, self.net_id[f.drn]), (z1, self.net_id[f.src])]
                m.Add(L == sum(z * n for z, n in zl))
                m.Add(R == sum(z * n for z, n in zr))
                self.L[r, s], self.R[r, s] = L, R
        # a P and an N finger share a slot only on one gate net
        for p in [f for f in fingers if f.row == "P"]:
            for n in [f for f in fingers if f.row == "N"]:
                if p.gate != n.gate:
                    for s in range(S):
                        m.AddBoolOr([self.a[p.name, s].Not(), self.a[n.name, s].Not()])
        # used slots are contiguous from slot 0
        self.used = {}
        for s in range(S):
            u = m.NewBoolVar(f"used[{s}]")
            m.AddMaxEquality(u, [self.occ["N", s], self.occ["P", s]])
            self.used[s] = u
        for s in range(S - 1):
            m.AddImplication(self.used[s + 1], self.used[s])
        # sharing and breaks at each boundary s|s+1 of each row
        self.share, self.brk = {}, {}
        for r in self.rows:
            for s in range(S - 1):
                sh = m.NewBoolVar(f"share[{r},{s}]")
                m.AddImplication(sh, self.occ[r, s])
                m.AddImplication(sh, self.occ[r, s + 1])
                m.Add(self.R[r, s] == self.L[r, s + 1]).OnlyEnforceIf(sh)
                m.Add(self.R[r, s] >= 1).OnlyEnforceIf(sh)
                b = m.NewBoolVar(f"break[{r},{s}]")
                m.AddBoolOr([self.occ[r, s].Not(), self.occ[r, s + 1].Not(), sh, b])
                m.AddImplication(b, self.occ[r, s])
                m.AddImplication(b, self.occ[r, s + 1])
                m.AddImplication(b, sh.Not())
                self.share[r, s], self.brk[r, s] = sh, b
        self.anybrk = {}
        for s in range(S - 1):
            ab = m.NewBoolVar(f"anybreak[{s}]")
            m.AddMaxEquality(ab, [self.brk["N", s], self.brk["P", s]])
            self.anybrk[s] = ab
        # the pitch from gate s to gate s+1 (0 past the last used slot); the constraint
        # functions below bound it from below
        self.pitch = [m.NewIntVar(0, 2 * (G2C * 2 + C2C_DIFF), f"pitch[{s}]") for s in range(S - 1)]
        for s in range(S - 1):
            m.Add(self.pitch[s] >= GATE_PITCH).OnlyEnforceIf(self.used[s + 1])
            m.Add(self.pitch[s] == 0).OnlyEnforceIf(self.used[s + 1].Not())
        xmax = 2 * EDGE + (S - 1) * 2 * (G2C * 2 + C2C_DIFF)
        self.sites = m.NewIntVar(1, xmax // SITE + 1, "sites")
        m.Add(SITE * self.sites >= 2 * EDGE + sum(self.pitch))
        self.nused = sum(self.used.values())
        # every slot holds a P finger, an N finger or a pair on one gate net: at least
        # (P fingers) + (N fingers) - (the most pairs the gate nets allow) slots are used
        pairs = sum(min(sum(1 for f in fingers if f.row == "P" and f.gate == g),
                        sum(1 for f in fingers if f.row == "N" and f.gate == g))
                    for g in {f.gate for f in fingers})
        m.Add(self.nused >= len(fingers) - pairs)
        # islands: a row's finger that does not share with its left neighbour starts one. A
        # row's fingers are edges between source/drain nets; each island is a trail, so a
        # connected group of fingers with k odd-degree nets needs at least max(1, k/2) islands.
        self.isl = {}
        for r in self.rows:
            for s in range(S):
                i = m.NewBoolVar(f"island[{r},{s}]")
                left = [self.share[r, s - 1]] if s > 0 else []
                m.AddBoolAnd([self.occ[r, s]] + [x.Not() for x in left]).OnlyEnforceIf(i)
                m.AddBoolOr([self.occ[r, s].Not()] + left + [i])
                self.isl[r, s] = i
            m.Add(sum(self.isl[r, s] for s in range(S)) >= least_islands([f for f in fingers if f.row == r]))
        rows_used = sum(1 for r in self.rows if any(f.row == r for f in fingers))
        # islands of a row are parted by a break between neighbours or by empty slots of that
        # row, of which there are (used slots) - (the row's fingers)
        for r in self.rows:
            n_r = sum(1 for f in fingers if f.row == r)
            if n_r:
                m.Add(sum(self.anybrk.values()) >= sum(self.isl[r, s] for s in range(S)) - 1
                      - (self.nused - n_r))
        self.nbreaks = sum(self.isl.values()) - rows_used
        self.break_pitch = GATE_PITCH   # raised by the constraint functions below
        # symmetry: identical fingers take slots in order, and a placement or its mirror image
        # (the same layout turned over) puts the first finger in the left half
        slot_of = {f.name: sum(s * self.a[f.name, s] for s in range(S)) for f in fingers}
        for a, b in zip(fingers, fingers[1:]):
            if a.device == b.device and a.signature == b.signature:
                m.Add(slot_of[a.name] < slot_of[b.name])
        m.Add(2 * slot_of[fingers[0].name] <= self.nused - 1)


def _break_pitch_at_least(pm: PlaceModel, pitch: int) -> None:
    """Gates on either side of a break stand at least `pitch` apart. Islands on either side of
    an empty slot are two gate pitches apart, which must be at least as much."""
    if pitch > 2 * GATE_PITCH:
        raise ValueError(f"a break pitch of {pitch} exceeds two gate pitches: islands across an "
                         "empty slot would need a constraint of their own")
    pm.break_pitch = max(pm.break_pitch, pitch)
    for s in range(pm.S - 1):
        pm.m.Add(pm.pitch[s] >= pitch).OnlyEnforceIf(pm.anybrk[s])


def add_end_contact_constraint(pm: PlaceModel) -> None:
    """Separate islands each end in their own contact column: the two end contacts of a break
    stand at least li.1 + li.3 apart, so the router sees them as two lanes."""
    _break_pitch_at_least(pm, 2 * G2C + C2C_LI)


def add_diffusion_break_constraint(pm: PlaceModel) -> None:
    """The diffusion break: the end contacts of two separate islands stand far enough apart
    that the islands keep diff/tap.3 (0.27 um) between them."""
    _break_pitch_at_least(pm, 2 * G2C + C2C_DIFF)


def _signature_terms(pm: PlaceModel, sol: dict, mirror: bool):
    """Literals that hold for the solution `sol` (or its mirror image), up to swaps of
    identical fingers: for each slot and row, the signature and orientation found there."""
    m = pm.m
    used = sol["used"]
    lits = []
    for (r, s), (sig, fl) in sol["cells"].items():
        t = used - 1 - s if mirror else s
        fl_t = (not fl) if mirror else fl
        same = [f for f in pm.f if f.row == r and f.signature == sig]
        lit = m.NewBoolVar("")
        terms = []
        for f in same:
            z = m.NewBoolVar("")
            m.AddBoolAnd([pm.a[f.name, t], pm.flip[f.name] if fl_t else pm.flip[f.name].Not()]).OnlyEnforceIf(z)
            m.AddBoolOr([pm.a[f.name, t].Not(), pm.flip[f.name].Not() if fl_t else pm.flip[f.name]]).OnlyEnforceIf(z.Not())
            terms.append(z)
        m.AddMaxEquality(lit, terms)
        lits.append(lit)
    return lits


def add_no_good(pm: PlaceModel, sol: dict) -> None:
    """Exclude a placement whose routing was proven infeasible, its mirror image and swaps of
    identical fingers, at that width; the same order stays open at a greater width."""
    wider = pm.m.NewBoolVar("")
    pm.m.Add(pm.sites >= sol["sites"] + 1).OnlyEnforceIf(wider)
    pm.m.Add(pm.sites <= sol["sites"]).OnlyEnforceIf(wider.Not())
    for mirror in (False, True):
        lits = _signature_terms(pm, sol, mirror)
        pm.m.AddBoolOr([wider] + [x.Not() for x in lits])


def solve_placement(pm: PlaceModel, cell: str, limit: float = PLACE_LIMIT) -> Placement:
    """Two lexicographic solves, the width in sites and then the breaks."""
    work = []
    pm.m.Minimize(pm.sites)
    st, sv = solve(pm.m, limit, cell, "place:width")
    work.append(sv.ResponseProto().deterministic_time)
    sites = sv.Value(pm.sites)
    pm.m.Add(pm.sites == sites)
    pm.m.Minimize(pm.nbreaks)
    st, sv = solve(pm.m, limit, cell, "place:breaks")
    work.append(sv.ResponseProto().deterministic_time)
    return _read(pm, sv, cell, sites, work)


def _read(pm: PlaceModel, sv, cell: str, sites: int, work) -> Placement:
    slot = {f.name: next(s for s in range(pm.S) if sv.Value(pm.a[f.name, s])) for f in pm.f}
    flip = {f.name: bool(sv.Value(pm.flip[f.name])) for f in pm.f}
    used = sum(sv.Value(pm.used[s]) for s in range(pm.S))
    share = {(r, s): bool(sv.Value(pm.share[r, s])) for r in pm.rows for s in range(pm.S - 1)}
    brk = {(r, s): bool(sv.Value(pm.brk[r, s])) for r in pm.rows for s in range(pm.S - 1)}
    # Pack from the left with the least pitches that the constraints in force give the
    # solution's structure; the packed gates fit in the solver's width, as its own did.
    gx = [EDGE]
    for s in range(1, used):
        need = GATE_PITCH
        if any(brk[r, s - 1] for r in pm.rows):
            need = pm.break_pitch
        gx.append(gx[-1] + need)
    if gx[-1] + EDGE > SITE * sites:
        raise SolveError(cell, "place:pack", "packed gates exceed the solved width", 0.0)
    nb = int(sv.Value(pm.nbreaks))
    return Placement(cell, pm.f, slot, flip, share, gx, sites, nb, work)


def solution_key(p: Placement) -> dict:
    """The placement as the no-good cut reads it."""
    used = len(p.gate_x)
    cells = {}
    for f in p.fingers:
        cells[f.row, p.slot[f.name]] = (f.signature, p.flip[f.name])
    return {"used": used, "cells": cells, "sites": p.sites}


def place(circuit: Circuit, limit: float = PLACE_LIMIT, cuts=()) -> Placement:
    """Build the model with both named constraints, add earlier no-good cuts, and solve."""
    fingers = fingers_of(circuit)
    pm = PlaceModel(circuit, fingers)
    add_end_contact_constraint(pm)
    add_diffusion_break_constraint(pm)
    for c in cuts:
        add_no_good(pm, c)
    return solve_placement(pm, circuit.name, limit)
