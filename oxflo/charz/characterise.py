"""Characterisation jobs."""
import re
import shutil
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from oxflo.charz import bench, sequential
from oxflo.charz.cells import logic_of
from oxflo.charz.liberty import CellView, library_text
from oxflo.charz.tables import (SLEW_INDEX, CharzError, Corner, check_index, corner_of,
                                load_index, read_corners, significant)

GENERATOR = "python3 -m oxflo.charz from the netlists of signoff extract"
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def lef_area(path, cell: str, corner: str) -> float:
    """Width times height of the cell's LEF outline, in um2."""
    try:
        sizes = _SIZE.findall(Path(path).read_text())
    except OSError as e:
        raise CharzError(cell, corner, f"cannot read {path}: {e.strerror}") from None
    if len(sizes) != 1:
        raise CharzError(cell, corner, f"{path} has {len(sizes)} SIZE statements, not one")
    try:
        return significant(float(sizes[0][0]) * float(sizes[0][1]))
    except ValueError:
        raise CharzError(cell, corner, f"{path}: SIZE {sizes[0]} is not two numbers") from None


def characterise(cell_toml, netlist, lef, corner: Corner, work) -> CellView:
    """One cell at one corner, each arc group in its own run folder under `work`."""
    name, logic = logic_of(cell_toml, corner.name)
    area = lef_area(lef, name, corner.name)
    if not logic.inputs:
        return CellView(name, area, logic.footprint, physical=True, pg_pins=("VGND", "VPWR"))
    subckt = bench.read_netlist(netlist, name, corner.name)
    bench.check_ports(subckt, name, corner, logic)
    work = Path(work) / corner.name / name
    if work.exists():
        shutil.rmtree(work)

    # Find max_capacitance, then the load index up to it
    deck, tags = bench.maxcap_deck(name, netlist, subckt.ports, corner, logic)
    results = bench.run(deck, tags, work / "max_capacitance", name, corner)
    max_cap = significant(bench.max_capacitance(results, logic.outputs, name, corner.name), 4)
    try:
        loads = load_index(max_cap)
    except ValueError as e:
        raise CharzError(name, corner.name, str(e)) from None
    slews = SLEW_INDEX
    check_index(slews, "input slew", name, corner.name)
    check_index(loads, "load", name, corner.name)

    # Run each input pin's arcs
    view = CellView(name, area, logic.footprint)
    for out, function in logic.outputs.items():
        view.outputs[out] = (function, max_cap)
    points = [(i, j, s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)]
    for pin in logic.inputs:
        deck, tags = bench.arc_deck(name, netlist, subckt.ports, corner, logic, pin, points)
        results = bench.run(deck, tags, work / pin, name, corner)
        pin_result = bench.read_points(results, name, corner, logic, pin, slews, loads)
        view.arcs += pin_result.arcs
        view.inputs[pin] = (pin_result.rise_capacitance, pin_result.fall_capacitance)
        view.leakage.update(pin_result.leakage)
    return view


def _topology(cell_toml, corner: str) -> str:
    path = Path(cell_toml)
    try:
        return tomllib.loads(path.read_text())["topology"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise CharzError(path.stem, corner, f"cannot read the topology from {path}: {e}") \
            from None


def _flop_group(args):
    """Run one arc group of a flip-flop: (cell, corner name, group) and its results."""
    cell, netlist, corner, topology, group, work, loads = args
    flop = sequential.FLOPS[topology]
    subckt = bench.read_netlist(netlist, cell, corner.name)
    wanted = {"VGND", "VNB", "VPB", "VPWR", "Q", *flop.inputs}
    if set(subckt.ports) != wanted:
        raise CharzError(cell, corner.name, f"the extracted netlist's ports {subckt.ports} are "
                                            f"not the cell's {sorted(wanted)}")
    run_dir = Path(work) / corner.name / cell
    if (run_dir / group).exists():
        shutil.rmtree(run_dir / group)
    return (cell, corner.name, group), sequential.run_group(
        cell, netlist, subckt.ports, corner, flop, group, run_dir, loads)


def _job(args):
    kind, rest = args
    if kind == "flop":
        return _flop_group(rest)
    return characterise(*rest)


def _rank(job) -> int:
    """Order of a ready job: max_capacitance first, which opens the delay groups, then the
    longest runs, so that the pool does not end on one long run."""
    kind, rest = job
    if kind != "flop":
        return 6
    group = rest[4]
    order = ("max_capacitance", "setup_hold", "recovery_", "pulse", "pins")
    return next((k for k, name in enumerate(order) if group.startswith(name)), 2)


def _run(jobs: dict, then, workers: int) -> dict:
    """Run `jobs` (key -> job) on `workers` processes and return each result by key. A finished
    job's `then(key, result)` gives the jobs it opens. The ready job of the least rank starts
    next, and a failure stops the pool."""
    results, ready = {}, dict(jobs)

    def pop():
        key = min(ready, key=lambda k: (_rank(ready[k]), list(ready).index(k)))
        return key, ready.pop(key)

    if workers <= 1:
        while ready:
            key, job = pop()
            results[key] = _job(job)
            ready.update(then(key, results[key]))
        return results
    with ProcessPoolExecutor(max_workers=workers) as pool:
        running = {}
        try:
            while ready or running:
                while ready and len(running) < workers:
                    key, job = pop()
                    running[pool.submit(_job, job)] = key
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    key = running.pop(future)
                    results[key] = future.result()
                    ready.update(then(key, results[key]))
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def _flop_view(cell, cell_toml, lef, corner, topology, results) -> "sequential.FlopView":
    flop = sequential.FLOPS[topology]
    view = sequential.FlopView(cell, lef_area(lef, cell, corner.name),
                               f"oxf_{topology}", flop)
    first, _second = sequential.groups(flop)
    sequential.read_pins(view, results["pins"], corner)
    for group in first:
        if group not in ("pins", "max_capacitance"):
            sequential.read_constraints(view, group, results[group], corner)
    return view


def build(cells, corner_names, out, work, workers: int = 1, limits=None, sources="cells",
          netlists="build/extracted", lefs="lef") -> list[Path]:
    """Characterise `cells` at each corner and write out/oxflo_<corner>.lib. Each flip-flop
    runs as arc groups, one ngspice run a group, and its delay tables once max_capacitance is
    known."""
    corners = read_corners(limits) if limits else read_corners()
    jobs, flops = {}, {}
    for corner_name in corner_names:
        for cell in cells:
            corner = corner_of(corners, cell, corner_name)
            source = Path(sources) / f"{cell}.toml"
            netlist, lef = Path(netlists) / f"{cell}.spice", Path(lefs) / f"{cell}.lef"
            topology = _topology(source, corner_name)
            if topology in sequential.FLOPS:
                flops[(cell, corner_name)] = (cell, source, netlist, lef, corner, topology)
                first, _second = sequential.groups(sequential.FLOPS[topology])
                jobs.update({(cell, corner_name, group): (
                    "flop", (cell, netlist, corner, topology, group, work, None))
                    for group in first})
            else:
                jobs[(cell, corner_name)] = ("cell", (source, netlist, lef, corner, Path(work)))

    # Open the delay tables of each flip-flop up to its max_capacitance
    loads_of = {}

    def then(key, found) -> dict:
        if len(key) < 3 or key[2] != "max_capacitance":
            return {}
        cell, source, netlist, lef, corner, topology = flops[key[:2]]
        found = found[1]
        probe = {f"m{k}q{d}": found[f"m{k}{d}t"] for k in (0, 1) for d in "rf"}
        max_cap = significant(bench.max_capacitance(probe, ("Q",), cell, corner.name), 4)
        try:
            loads = load_index(max_cap)
        except ValueError as e:
            raise CharzError(cell, corner.name, str(e)) from None
        loads_of[key[:2]] = (max_cap, loads)
        _first, second = sequential.groups(sequential.FLOPS[topology])
        return {(cell, corner.name, group): (
            "flop", (cell, netlist, corner, topology, group, work, loads)) for group in second}

    done = _run(jobs, then, workers)
    results = {key: value[1] for key, value in done.items() if len(key) == 3}

    # Assemble each corner's cells in the order given
    views = []
    for corner_name in corner_names:
        for cell in cells:
            if (cell, corner_name) not in flops:
                views.append(done[(cell, corner_name)])
                continue
            _cell, source, netlist, lef, corner, topology = flops[(cell, corner_name)]
            by_group = {group: value for (name, at, group), value in results.items()
                        if name == cell and at == corner_name}
            view = _flop_view(cell, source, lef, corner, topology, by_group)
            view.max_capacitance, view.loads = loads_of[(cell, corner_name)]
            view.slews = SLEW_INDEX
            for group in sequential.groups(view.flop)[1]:
                sequential.read_delays(view, group, by_group[group], corner)
            sequential.merge_phases(view)
            views.append(view)
    order = [name for name in corner_names for _cell in cells]
    written = []
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner_name in corner_names:
        chosen = [view for view, name in zip(views, order) if name == corner_name]
        path = Path(out) / f"oxflo_{corner_name}.lib"
        path.write_text(library_text(corners[corner_name], chosen, GENERATOR))
        written.append(path)
    return written
