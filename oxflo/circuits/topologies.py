"""Cell topologies."""
from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.widths import check_widths

# Ports are in alphabetical order, as in the kit's sky130_fd_sc_hd netlists.
POWER = {"VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}

# Each topology's devices: name -> (kind, d, g, s, b), in the order they are written.
INVERTER = {
    "inv.n": ("nfet", "Y", "A", "VGND", "VNB"),
    "inv.p": ("pfet", "Y", "A", "VPWR", "VPB"),
}
BUFFER = {
    "in.n": ("nfet", "n1", "A", "VGND", "VNB"),
    "in.p": ("pfet", "n1", "A", "VPWR", "VPB"),
    "out.n": ("nfet", "X", "n1", "VGND", "VNB"),
    "out.p": ("pfet", "X", "n1", "VPWR", "VPB"),
}


def _devices(name: str, table: dict, widths: dict) -> list[Device]:
    w, fingers = check_widths({dev: spec[0] for dev, spec in table.items()}, widths, cell=name)
    return [Device(dev, kind, d, g, s, b, w=w[dev], fingers=fingers[dev])
            for dev, (kind, d, g, s, b) in table.items()]


def inverter(name: str, widths: dict) -> Circuit:
    """Y = !A: inv.n and inv.p."""
    return Circuit(name, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                   {"A": "input", "Y": "output", **POWER}, _devices(name, INVERTER, widths))


def buffer(name: str, widths: dict) -> Circuit:
    """X = A: in.n/in.p drive the internal net n1, out.n/out.p drive X from n1."""
    return Circuit(name, ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
                   {"A": "input", "X": "output", **POWER}, _devices(name, BUFFER, widths))


def tap(name: str, widths: dict) -> Circuit:
    """Well and substrate tap: no devices, ports VGND VPWR (the well is tied to VPWR and the
    substrate to VGND inside the cell, as the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 netlist)."""
    check_widths({}, widths, cell=name)
    return Circuit(name, ["VGND", "VPWR"], {"VGND": "inout", "VPWR": "inout"}, [], kind="tap")


TOPOLOGIES = {"inverter": inverter, "buffer": buffer, "tap": tap}
