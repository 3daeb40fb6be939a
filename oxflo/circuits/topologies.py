"""Cell topologies."""
from oxflo.circuits.model import Circuit, Device
from oxflo.circuits.widths import check_widths

# Ports are in alphabetical order, as in the kit's sky130_fd_sc_hd netlists.
POWER = {"VGND": "inout", "VNB": "inout", "VPB": "inout", "VPWR": "inout"}


# Stage builders: device name -> (kind, d, g, s, b)
def _inv(stage: str, a: str, y: str) -> dict:
    return {f"{stage}.n": ("nfet", y, a, "VGND", "VNB"),
            f"{stage}.p": ("pfet", y, a, "VPWR", "VPB")}


def _tg(stage: str, a: str, y: str, on_n: str, on_p: str) -> dict:
    """Transmission gate from a to y, on while on_n is high and on_p low."""
    return {f"{stage}.n": ("nfet", y, on_n, a, "VNB"),
            f"{stage}.p": ("pfet", y, on_p, a, "VPB")}


def _nand2(stage: str, a: tuple, b: tuple, y: str) -> dict:
    """y = !(a & b); each input is (name, net), and a sits next to y in the nfet stack."""
    (an, a_net), (bn, b_net), mid = a, b, f"{y}_n"
    return {f"{stage}.{an}.n": ("nfet", y, a_net, mid, "VNB"),
            f"{stage}.{bn}.n": ("nfet", mid, b_net, "VGND", "VNB"),
            f"{stage}.{an}.p": ("pfet", y, a_net, "VPWR", "VPB"),
            f"{stage}.{bn}.p": ("pfet", y, b_net, "VPWR", "VPB")}


def _aoi21(stage: str, a: tuple, b: tuple, c: tuple, y: str) -> dict:
    """y = !(a & b | c); each input is (name, net), and a sits next to y in the nfet stack."""
    (an, a_net), (bn, b_net), (cn, c_net) = a, b, c
    mid_n, mid_p = f"{y}_n", f"{y}_p"
    return {f"{stage}.{an}.n": ("nfet", y, a_net, mid_n, "VNB"),
            f"{stage}.{bn}.n": ("nfet", mid_n, b_net, "VGND", "VNB"),
            f"{stage}.{cn}.n": ("nfet", y, c_net, "VGND", "VNB"),
            f"{stage}.{an}.p": ("pfet", y, a_net, mid_p, "VPB"),
            f"{stage}.{bn}.p": ("pfet", y, b_net, mid_p, "VPB"),
            f"{stage}.{cn}.p": ("pfet", mid_p, c_net, "VPWR", "VPB")}


# Each topology's devices, in the order they are written
INVERTER = _inv("inv", "A", "Y")
BUFFER = {**_inv("in", "A", "n1"), **_inv("out", "n1", "X")}

# Flip-flop front end: CLK loads ck1 alone and D loads din alone.
CLOCK_AND_DATA = {**_inv("ck1", "CLK", "clkn"), **_inv("ck2", "clkn", "clkp"),
                  **_inv("din", "D", "dn")}

DFFR = {
    **CLOCK_AND_DATA,
    # master, transparent while CLK is low
    **_tg("m.tg", "dn", "m1", "clkn", "clkp"),
    **_inv("m.inv", "m1", "m2"),
    **_nand2("m.nand", ("a", "m2"), ("rb", "RESET_B"), "m3"),
    **_tg("m.fb.tg", "m3", "m1", "clkp", "clkn"),
    # slave, transparent while CLK is high
    **_tg("s.tg", "m2", "s1", "clkp", "clkn"),
    **_nand2("s.nand", ("a", "s1"), ("rb", "RESET_B"), "s2"),
    **_inv("s.inv", "s2", "s3"),
    **_tg("s.fb.tg", "s3", "s1", "clkn", "clkp"),
    **_inv("q", "s2", "Q"),
}

DFFSR = {
    **CLOCK_AND_DATA,
    **_inv("rst", "RESET_B", "rst"),
    # master, transparent while CLK is low
    **_tg("m.tg", "dn", "m1", "clkn", "clkp"),
    **_aoi21("m.aoi", ("a", "m1"), ("sb", "SET_B"), ("rst", "rst"), "m2"),
    **_inv("m.inv", "m2", "m3"),
    **_tg("m.fb.tg", "m3", "m1", "clkp", "clkn"),
    # slave, transparent while CLK is high
    **_tg("s.tg", "m2", "s1", "clkp", "clkn"),
    **_inv("s.inv", "s1", "s2"),
    **_aoi21("s.aoi", ("a", "s2"), ("sb", "SET_B"), ("rst", "rst"), "s3"),
    **_tg("s.fb.tg", "s3", "s1", "clkn", "clkp"),
    **_inv("q", "s2", "Q"),
}


def _devices(name: str, table: dict, widths: dict, caps) -> list[Device]:
    w, fingers = check_widths({dev: spec[0] for dev, spec in table.items()}, widths, cell=name,
                              caps=caps)
    return [Device(dev, kind, d, g, s, b, w=w[dev], fingers=fingers[dev])
            for dev, (kind, d, g, s, b) in table.items()]


def inverter(name: str, widths: dict, caps=None, channel_rows=0) -> Circuit:
    """Y = !A: inv.n and inv.p."""
    return Circuit(name, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                   {"A": "input", "Y": "output", **POWER},
                   _devices(name, INVERTER, widths, caps), caps=caps, channel_rows=channel_rows)


def buffer(name: str, widths: dict, caps=None, channel_rows=0) -> Circuit:
    """X = A: in.n/in.p drive the internal net n1, out.n/out.p drive X from n1."""
    return Circuit(name, ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
                   {"A": "input", "X": "output", **POWER},
                   _devices(name, BUFFER, widths, caps), caps=caps, channel_rows=channel_rows)


def tap(name: str, widths: dict, caps=None, channel_rows=0) -> Circuit:
    """Well and substrate tap: no devices, ports VGND VPWR (the well is tied to VPWR and the
    substrate to VGND inside the cell, as the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 netlist)."""
    check_widths({}, widths, cell=name, caps=caps)
    return Circuit(name, ["VGND", "VPWR"], {"VGND": "inout", "VPWR": "inout"}, [], kind="tap",
                   caps=caps, channel_rows=channel_rows)


def dffr(name: str, widths: dict, caps=None, channel_rows=0) -> Circuit:
    """Rising-edge D flip-flop with active-low RESET_B, 28 transistors.

    ck1 and ck2 make clkn and clkp, din drives the master TG, and each latch closes its loop
    through a clocked TG. RESET_B enters the master's feedback NAND (m.nand) and the slave's
    forward NAND (s.nand), and q drives Q from the slave's s2.
    """
    return Circuit(name, ["CLK", "D", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"],
                   {"CLK": "input", "D": "input", "Q": "output", "RESET_B": "input", **POWER},
                   _devices(name, DFFR, widths, caps), caps=caps, channel_rows=channel_rows)


def dffsr(name: str, widths: dict, caps=None, channel_rows=0) -> Circuit:
    """Rising-edge D flip-flop with active-low SET_B and RESET_B, RESET_B dominant, 34 transistors.

    SET_B drives the master's forward gate and the slave's feedback gate. Each is an AOI21 that
    rst (RESET_B inverted) forces to the reset value, so with both inputs low each loop already
    holds the reset state and a joint release leaves Q = 0 with no race. NAND2 gates fed by
    SET_B gated with RESET_B would do the same with 38 transistors.
    """
    return Circuit(name, ["CLK", "D", "Q", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR"],
                   {"CLK": "input", "D": "input", "Q": "output", "RESET_B": "input",
                    "SET_B": "input", **POWER},
                   _devices(name, DFFSR, widths, caps), caps=caps, channel_rows=channel_rows)


TOPOLOGIES = {"inverter": inverter, "buffer": buffer, "tap": tap, "dffr": dffr, "dffsr": dffsr}
