"""Flip-flop topology tests."""
import re
from pathlib import Path

import pytest

from oxflo.circuits import load_cell, write_schematic
from oxflo.sim import run_deck

CASES = Path(__file__).resolve().parent / "cases" / "circuits"
VDD = 1.8
PORTS = {"ff_dffr": ["CLK", "D", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"],
         "ff_dffsr": ["CLK", "D", "Q", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR"]}
COUNT = {"ff_dffr": 28, "ff_dffsr": 34}
MEASURES = {"ff_dffr": 18, "ff_dffsr": 36}
_DEVICE_NAME = re.compile(r"[a-z][a-z0-9]*(\.[a-z][a-z0-9]*)*\.[np]")


def gate_loads(circuit, net):
    return sorted(d.name for d in circuit.devices if d.g == net)


def channel_loads(circuit, net):
    return sorted(d.name for d in circuit.devices if net in (d.d, d.s))


@pytest.mark.parametrize("cell", ["ff_dffr", "ff_dffsr"])
def test_structure(cell):
    c = load_cell(CASES / f"{cell}.toml")
    print(f"{cell}: {len(c.devices)} devices, ports {' '.join(c.ports)}")
    assert c.ports == PORTS[cell]
    assert c.signal_ports == [p for p in PORTS[cell] if not p.startswith("V")]
    assert len(c.devices) == COUNT[cell]

    # name every device once, by its stage
    names = [d.name for d in c.devices]
    assert len(set(names)) == len(names)
    assert all(_DEVICE_NAME.fullmatch(n) for n in names), names
    assert all(d.name.endswith(".n") == (d.kind == "nfet") for d in c.devices)

    # check kinds and bulks, one finger each inside the caps
    assert {d.kind for d in c.devices} == {"nfet", "pfet"}
    assert all(d.b == ("VNB" if d.kind == "nfet" else "VPB") for d in c.devices)
    assert all(d.fingers == 1 for d in c.devices)
    assert (c.caps, c.channel_rows) == ({"N": 0.42, "P": 0.61}, 4)

    # check the pin loads: CLK only on ck1, D only on din
    assert gate_loads(c, "CLK") == ["ck1.n", "ck1.p"]
    assert gate_loads(c, "D") == ["din.n", "din.p"]
    assert channel_loads(c, "CLK") == channel_loads(c, "D") == []
    assert gate_loads(c, "clkn") == ["ck2.n", "ck2.p", "m.fb.tg.p", "m.tg.n", "s.fb.tg.n",
                                     "s.tg.p"]
    assert gate_loads(c, "clkp") == ["m.fb.tg.n", "m.tg.p", "s.fb.tg.p", "s.tg.n"]

    # check that Q comes from its own inverter
    assert channel_loads(c, "Q") == ["q.n", "q.p"]
    assert gate_loads(c, "Q") == []


def test_reset_and_set_inputs():
    dffr = load_cell(CASES / "ff_dffr.toml")
    assert gate_loads(dffr, "RESET_B") == ["m.nand.rb.n", "m.nand.rb.p", "s.nand.rb.n",
                                           "s.nand.rb.p"]
    dffsr = load_cell(CASES / "ff_dffsr.toml")
    assert gate_loads(dffsr, "RESET_B") == ["rst.n", "rst.p"]
    assert gate_loads(dffsr, "rst") == ["m.aoi.rst.n", "m.aoi.rst.p", "s.aoi.rst.n",
                                        "s.aoi.rst.p"]
    assert gate_loads(dffsr, "SET_B") == ["m.aoi.sb.n", "m.aoi.sb.p", "s.aoi.sb.n",
                                          "s.aoi.sb.p"]


@pytest.mark.parametrize("cell", ["ff_dffr", "ff_dffsr"])
def test_function_tt(cell, tmp_path):
    bench = (CASES / f"{cell}_tt.spice").read_text().splitlines(keepends=True)
    schematic = write_schematic(load_cell(CASES / f"{cell}.toml"),
                                source=f"tests/cases/circuits/{cell}.toml")
    names = re.findall(r"^\.meas tran (\w+) find v\(q\) at=", "".join(bench), re.M)
    assert len(names) == MEASURES[cell]
    assert all(n.endswith(("_q0", "_q1")) for n in names)

    # run the bench with the schematic after its title line
    print(f"{cell}: {len(names)} samples of Q at tt")
    results = run_deck(bench[0] + schematic + "".join(bench[1:]), tmp_path / cell, "tt",
                       measures=names)
    wrong = []
    for name in names:
        high = name.endswith("_q1")
        value = results[name]
        ok = value > 0.9 * VDD if high else value < 0.1 * VDD
        print(f"  {name:24s} v(q) = {value:6.3f} V  {'ok' if ok else 'wrong'}")
        if not ok:
            wrong.append(f"{name} = {value:.3f} V")
    assert not wrong, f"{cell}: Q wrong at {', '.join(wrong)} (run {tmp_path / cell})"


def test_dffsr_cell_is_its_case_at_the_least_widths():
    # oxf_dffsr_x1 takes ff_dffsr's committed placement: the same devices, nets and caps, so the
    # same frame, with every nfet at 0.36 um and every pfet at 0.42 um
    cell = load_cell(CASES.parent.parent.parent / "cells" / "oxf_dffsr_x1.toml")
    case = load_cell(CASES / "ff_dffsr.toml")

    def wiring(c):
        return [(d.name, d.kind, d.d, d.g, d.s, d.b, d.fingers) for d in c.devices]
    assert wiring(cell) == wiring(case)
    assert (cell.ports, cell.caps, cell.channel_rows) == (case.ports, case.caps, case.channel_rows)
    assert {(d.kind, d.w) for d in cell.devices} == {("nfet", 0.36), ("pfet", 0.42)}
    body = [Path(p).read_text().splitlines()[1:] for p in (cell.placement, case.placement)]
    assert body[0] == body[1]
