"""Characterisation jobs."""
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from oxflo.charz import bench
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


def _job(args):
    return characterise(*args)


def build(cells, corner_names, out, work, workers: int = 1, limits=None, sources="cells",
          netlists="build/extracted", lefs="lef") -> list[Path]:
    """Characterise `cells` at each corner and write out/oxflo_<corner>.lib."""
    corners = read_corners(limits) if limits else read_corners()
    jobs = []
    for corner_name in corner_names:
        for cell in cells:
            corner = corner_of(corners, cell, corner_name)
            jobs.append((Path(sources) / f"{cell}.toml", Path(netlists) / f"{cell}.spice",
                         Path(lefs) / f"{cell}.lef", corner, Path(work)))
    if workers > 1:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            views = list(pool.map(_job, jobs))
    else:
        views = [_job(job) for job in jobs]
    written = []
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner_name in corner_names:
        chosen = [v for v, job in zip(views, jobs) if job[3].name == corner_name]
        path = Path(out) / f"oxflo_{corner_name}.lib"
        path.write_text(library_text(corners[corner_name], chosen, GENERATOR))
        written.append(path)
    return written
