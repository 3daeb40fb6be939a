"""Side-by-side figures of the library and the kit's hd cells."""
import argparse
import datetime
import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from oxflo.charz import bench, sequential
from oxflo.charz.cells import LOGIC
from oxflo.charz.liberty import LibertyError, cell_group, floats, interpolate
from oxflo.charz.tables import CharzError, corner_of, read_corners
from oxflo.cli import ReportError, clean_commit

SLEW_NS = 0.05
LOAD_PF = 0.005
KIT = "sky130_fd_sc_hd"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
# Our cell, the kit's cell of the same function, the topology, input and output
PAIRS = (("oxf_inv_x1", "sky130_fd_sc_hd__inv_1", "inverter", "A", "Y"),
         ("oxf_buf_x2", "sky130_fd_sc_hd__buf_2", "buffer", "A", "X"))
# Our flip-flop, the kit's of the same function and the topology
FLOP_PAIRS = (("oxf_dffr_x1", "sky130_fd_sc_hd__dfrtp_1", "dffr"),
              ("oxf_dffsr_x1", "sky130_fd_sc_hd__dfbbp_1", "dffsr"))
FLOP_GROUPS = ("pins", "CLK", "RESET_B", "RESET_B" + sequential.CLOCK_HIGH, "setup_hold")
# The kit's dfbbp_1 leaves Q high with both RESET_B and SET_B low.
KIT_FLOPS = {"sky130_fd_sc_hd__dfbbp_1": sequential.Flop(preset="SET_B", clear_wins=False)}
# A state that the clock sets up is held 10 us before its current is read, because a node of
# the kit's dfrtp_1 still draws 2 nA after 5 ns and 33 pA after 1 us.
HOLD_NS = 10000.0
FLOP_FIGURES = (("area", "area, um2"), ("capacitance", "CLK capacitance, fF"),
                ("clock_energy", "CLK internal energy, rise plus fall, D held, fJ"),
                ("clkq", "clk-to-Q, worse edge, ps"), ("setup", "setup, worse D edge, ps"),
                ("hold", "hold, worse D edge, ps"),
                ("clear", "RESET_B to Q, slower CLK phase, ps"),
                ("leakage", "leakage, mean of the states, pW"))
FIGURES = (("area", "area, um2"), ("capacitance", "A capacitance, fF"),
           ("leakage", "leakage, mean of both states, pW"),
           ("cell_rise", "cell_rise, ps"), ("cell_fall", "cell_fall, ps"),
           ("rise_transition", "rise_transition, ps"), ("fall_transition", "fall_transition, ps"),
           ("energy", "internal energy, rise plus fall, fJ"))


def from_liberty(group, pin: str, out: str) -> dict:
    """The figures of one cell's Liberty at SLEW_NS and LOAD_PF, in the table's units."""
    output = group.one("pin", out)
    timing = next(t for t in output.find("timing") if t.attributes["related_pin"] == pin)
    power = next(p for p in output.find("internal_power") if p.attributes["related_pin"] == pin)
    figures = {kind: interpolate(timing.one(kind), SLEW_NS, LOAD_PF) * 1e3
               for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    figures["energy"] = (interpolate(power.one("rise_power"), SLEW_NS, LOAD_PF)
                         + interpolate(power.one("fall_power"), SLEW_NS, LOAD_PF)) * 1e3
    figures["capacitance"] = float(group.one("pin", pin).attributes["capacitance"]) * 1e3
    figures["leakage"] = float(group.attributes["cell_leakage_power"]) * 1e3
    figures["area"] = float(group.attributes["area"])
    return figures


def from_bench(cell: str, topology: str, pin: str, corner, work) -> dict:
    """The figures of the characteriser's benches at SLEW_NS and LOAD_PF on an extracted cell."""
    netlist = Path("build/extracted") / f"{cell}.spice"
    subckt = bench.read_netlist(netlist, cell, corner.name)
    logic = LOGIC[topology]
    run_dir = Path(work) / corner.name / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    deck, tags = bench.arc_deck(cell, netlist, subckt.ports, corner, logic, pin,
                                [(0, 0, SLEW_NS, LOAD_PF)])
    results = bench.run(deck, tags, run_dir / pin, cell, corner)
    found = bench.read_points(results, cell, corner, logic, pin, (SLEW_NS,), (LOAD_PF,), (0, 0))
    arc = found.arcs[0]
    rise, fall = arc.rise[(0, 0)], arc.fall[(0, 0)]
    return {"cell_rise": rise.delay * 1e3, "cell_fall": fall.delay * 1e3,
            "rise_transition": rise.transition * 1e3, "fall_transition": fall.transition * 1e3,
            "energy": (rise.energy + fall.energy) * 1e3,
            "capacitance": (found.rise_capacitance + found.fall_capacitance) / 2 * 1e3,
            "leakage": sum(found.leakage.values()) / len(found.leakage) * 1e3}


def _job(args):
    if args[0] == "flop":
        return flop_group(*args[1:])
    return from_bench(*args)


def flop_group(cell: str, topology: str, group: str, corner, work) -> dict:
    """One arc group of the flip-flop benches at SLEW_NS and LOAD_PF on an extracted cell."""
    netlist = Path("build/extracted") / f"{cell}.spice"
    subckt = bench.read_netlist(netlist, cell, corner.name)
    run_dir = Path(work) / corner.name / cell
    if (run_dir / group).exists():
        shutil.rmtree(run_dir / group)
    flop = KIT_FLOPS.get(cell, sequential.FLOPS[topology])
    return sequential.run_group(cell, netlist, subckt.ports, corner, flop, group, run_dir,
                                loads=(LOAD_PF,), slews=(SLEW_NS,), index=(SLEW_NS,),
                                hold=HOLD_NS)


def flop_figures(cell: str, topology: str, corner, results: dict) -> dict:
    """The side-by-side figures of one flip-flop from its four groups."""
    view = sequential.FlopView(cell, 0.0, "", KIT_FLOPS.get(cell, sequential.FLOPS[topology]))
    view.slews, view.loads = (SLEW_NS,), (LOAD_PF,)
    sequential.read_pins(view, results["pins"], corner, (SLEW_NS,), 0, HOLD_NS)
    sequential.read_constraints(view, "setup_hold", results["setup_hold"], corner, (SLEW_NS,))
    for group in ("CLK", "RESET_B", "RESET_B" + sequential.CLOCK_HIGH):
        sequential.read_delays(view, group, results[group], corner)
    sequential.merge_phases(view)
    worst = sequential.worst_at(view)
    return {"capacitance": sum(view.caps["CLK"]) / 2 * 1e3,
            "clock_energy": (view.pin_power["CLK"][0][0] + view.pin_power["CLK"][1][0]) * 1e3,
            "clkq": worst["clkq"] * 1e3, "setup": worst["setup"] * 1e3,
            "hold": worst["hold"] * 1e3,
            "clear": view.delays["RESET_B"]["fall"][(0, 0)].delay * 1e3,
            "leakage": sum(nw for _, nw in view.leakage) / len(view.leakage) * 1e3}


def flop_from_liberty(group) -> dict:
    """The same figures from a flip-flop's Liberty, interpolated at SLEW_NS and LOAD_PF."""
    q = group.one("pin", "Q")
    timing = {t.attributes["related_pin"]: t for t in q.find("timing")}
    clock = timing["CLK"]
    d = group.one("pin", "D")
    checks = {t.attributes["timing_type"]: t for t in d.find("timing")}
    clk = group.one("pin", "CLK")
    power = clk.one("internal_power")

    def along(table_group):
        index = floats(table_group.attributes["index_1"][0])
        values = floats(table_group.attributes["values"][0])
        k = max(i for i in range(len(index) - 1) if index[i] <= SLEW_NS)
        share = (SLEW_NS - index[k]) / (index[k + 1] - index[k])
        return values[k] + share * (values[k + 1] - values[k])

    def worst(kind):
        return max(interpolate(checks[kind].one(edge), SLEW_NS, SLEW_NS)
                   for edge in ("rise_constraint", "fall_constraint"))

    return {"area": float(group.attributes["area"]),
            "capacitance": float(clk.attributes["capacitance"]) * 1e3,
            "clock_energy": (along(power.one("rise_power")) + along(power.one("fall_power"))) * 1e3,
            "clkq": max(interpolate(clock.one(kind), SLEW_NS, LOAD_PF)
                        for kind in ("cell_rise", "cell_fall")) * 1e3,
            "setup": worst("setup_rising") * 1e3, "hold": worst("hold_rising") * 1e3,
            "clear": interpolate(timing["RESET_B"].one("cell_fall"), SLEW_NS, LOAD_PF) * 1e3,
            "leakage": float(group.attributes["cell_leakage_power"]) * 1e3}


def report(lib, work, commit: str, workers: int = 1) -> str:
    corners = read_corners()
    root = os.environ.get("PDK_ROOT", "")
    jobs, keys = [], []
    for name in corners:
        for ours, kit, topology, pin, _ in PAIRS:
            jobs.append((kit, topology, pin, corner_of(corners, kit, name), work))
            keys.append((name, kit))
        for ours, kit, topology in FLOP_PAIRS:
            for cell in (ours, kit):
                for group in FLOP_GROUPS:
                    jobs.append(("flop", cell, topology, group, corner_of(corners, cell, name),
                                 work))
                    keys.append((name, cell, group))
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        benches = dict(zip(keys, pool.map(_job, jobs)))

    today = datetime.date.today().isoformat()
    lines = [f"# Characterisation beside the kit (generated by `make characterisation`, which "
             f"runs `make lib` and `python3 -m oxflo.charz.compare`; commit {commit}, {today})",
             "",
             "You can compare the library's cells here with the sky130_fd_sc_hd cells of the "
             f"same function at an input slew of {SLEW_NS * 1e3:g} ps (20-80 %) and a load of "
             f"{LOAD_PF * 1e3:g} fF. Our figures are read from the Liberty that `make lib` "
             f"wrote ({lib}/oxflo_CORNER.lib, which signoff's rebuilt check holds equal to "
             "lib/oxflo_CORNER.lib), interpolated in its tables. The kit's figures in the "
             "middle column come from the same characteriser benches, run at that one point on "
             "the netlist that `signoff extract` writes for the kit's cell, so both columns "
             "describe extracted layouts simulated in the same way. The last column quotes the "
             "kit's own Liberty, interpolated the same way, for reference only, because it was "
             "characterised from another netlist. The internal energy leaves out the load's "
             "CV2 and leakage, and the kit's Liberty splits it between the edges in its own "
             "way, so only the sum of both edges is compared.",
             ""]
    texts = {name: ((Path(root) / KIT_LIB.format(corner=name)).read_text(),
                    (Path(lib) / f"oxflo_{name}.lib").read_text()) for name in corners}
    for name in corners:
        kit_text, our_text = texts[name]
        for ours, kit, topology, pin, out in PAIRS:
            mine = from_liberty(cell_group(our_text, ours), pin, out)
            kit_lib = from_liberty(cell_group(kit_text, kit), pin, out)
            kit_bench = dict(benches[(name, kit)], area=kit_lib["area"])
            lines += [f"## {ours} and {kit.removeprefix(KIT + '__')} at {name}", "",
                      f"| figure | {ours}, our Liberty | {kit}, same bench | {kit}, kit Liberty |",
                      "|---|---|---|---|"]
            for key, label in FIGURES:
                lines.append(f"| {label} | {mine[key]:.4g} | {kit_bench[key]:.4g} | "
                             f"{kit_lib[key]:.4g} |")
            lines.append("")
    lines += ["The kit's area is its Liberty's, which equals its LEF outline; the area under the "
              "same bench is that figure too.", ""]

    # Put each flip-flop beside the kit's on the flip-flop benches
    lines += ["## Flip-flops", "",
              "Each flip-flop and its kit counterpart run the characteriser's flip-flop benches "
              f"at {SLEW_NS * 1e3:g} ps on every input and {LOAD_PF * 1e3:g} fF on Q: the CLK "
              "charge and supply energy of a clock cycle with D held, clk-to-Q, RESET_B to Q "
              "with CLK held low and high, setup and hold bisected to 1 ps at a 10 % clk-to-Q "
              "push-out, and leakage in each state. The CLK pin's own CV2 is left out of the "
              "energy, because a power report counts it on the clock net. Each state that the "
              f"clock sets up is held {HOLD_NS / 1000:g} us before its leakage is read, because "
              "the extracted dfrtp_1 "
              "holds a node that settles over microseconds; the kit cells' leakage under the "
              "bench stays above their Liberty's.", ""]
    for name in corners:
        kit_text, our_text = texts[name]
        corner = corners[name]
        for ours, kit, topology in FLOP_PAIRS:
            figures = {}
            for cell, text in ((ours, our_text), (kit, kit_text)):
                found = {group: benches[(name, cell, group)] for group in FLOP_GROUPS}
                figures[cell] = flop_figures(cell, topology, corner, found)
                figures[cell]["area"] = float(cell_group(text, cell).attributes["area"])
            kit_lib = flop_from_liberty(cell_group(kit_text, kit))
            lines += [f"### {ours} and {kit.removeprefix(KIT + '__')} at {name}", "",
                      f"| figure | {ours}, same bench | {kit}, same bench | {kit}, kit Liberty |",
                      "|---|---|---|---|"]
            for key, label in FLOP_FIGURES:
                lines.append(f"| {label} | {figures[ours][key]:.4g} | {figures[kit][key]:.4g} | "
                             f"{kit_lib[key]:.4g} |")
            lines.append("")

    # State the leakage gap with the devices that cause it
    name = next(iter(corners))
    our_text = texts[name][1]
    gaps = []
    for ours, kit, topology, pin, out in PAIRS:
        mine = from_liberty(cell_group(our_text, ours), pin, out)["leakage"]
        theirs = benches[(name, kit)]["leakage"]
        gaps.append(f"{ours} {mine:.4g} pW against {theirs:.4g} pW of "
                    f"{kit.removeprefix(KIT + '__')} ({mine / theirs:.3g} times)")
    models = {cell: sorted(device_models(Path("build/extracted") / f"{cell}.spice"))
              for pair in PAIRS for cell in pair[:2]}
    lines += ["## Leakage", "",
              f"At {name} the mean leakage under the same bench is "
              + " and ".join(gaps) + ". The devices in the extracted netlists show why: "
              + "; ".join(f"{cell} has {', '.join(found)}" for cell, found in models.items())
              + ". The kit's pfets are the high-threshold pfet_01v8_hvt.", ""]
    return "\n".join(lines)


def device_models(netlist) -> set:
    """The device models of an extracted netlist's X lines."""
    found = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5:
            found.add(fields[5])
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m oxflo.charz.compare")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        text = report(args.lib, args.work, clean_commit(), args.workers)
    except (CharzError, LibertyError, ReportError, OSError) as e:
        print(f"compare: {e}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"compare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
