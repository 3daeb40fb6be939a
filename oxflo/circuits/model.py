"""Circuit data model."""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str        # topology name, e.g. "inv.n", "ck1.p"
    kind: str        # "nfet", "pfet" or "pfet_hvt"
    d: str
    g: str
    s: str
    b: str
    w: float         # total width, um
    l: float = 0.15
    fingers: int = 1  # equal fingers on the 0.01 um grid (differ by at most 0.01 um)

    def finger_widths(self) -> list[float]:
        """Split w into `fingers` widths on the 0.01 um grid that differ by at most 0.01 um."""
        total = round(self.w * 100)
        base, extra = divmod(total, self.fingers)
        return [round((base + (1 if i < extra else 0)) / 100, 2) for i in range(self.fingers)]


@dataclass
class Circuit:
    name: str
    ports: list[str]                          # SPICE port order
    directions: dict[str, str]                # port -> "input" | "output" | "inout" (power)
    devices: list[Device] = field(default_factory=list)
    kind: str = "logic"                       # "logic" or "tap"
    caps: dict | None = None                  # tallest finger per row, "N" / "P" -> um
    channel_rows: int = 0                     # least li1 rows the routing channel must hold
    placement: str | None = None              # committed placement file, absolute path

    @property
    def signal_ports(self) -> list[str]:
        return [p for p in self.ports if self.directions[p] in ("input", "output")]
