"""Logic of the characterised cells."""
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from oxflo.charz.tables import CharzError

POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")


@dataclass(frozen=True)
class Logic:
    footprint: str
    inputs: tuple[str, ...] = ()
    # Output pin -> Liberty function
    outputs: dict = field(default_factory=dict)


# Topology -> logic, with the kit's footprint names in the library's own prefix
LOGIC = {
    "inverter": Logic("oxf_inv", ("A",), {"Y": "(!A)"}),
    "buffer": Logic("oxf_buf", ("A",), {"X": "(A)"}),
    "tap": Logic("oxf_tap"),
}


def logic_of(cell_toml, corner: str = "(every corner)") -> tuple[str, Logic]:
    """The cell's name and logic from its source file's topology."""
    path = Path(cell_toml)
    try:
        data = tomllib.loads(path.read_text())
        name, topology = data["cell"], data["topology"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise CharzError(path.stem, corner, f"cannot read cell and topology from {path}: {e}") \
            from None
    if topology not in LOGIC:
        raise CharzError(name, corner, f"topology {topology!r} has no characterisation yet")
    return name, LOGIC[topology]


def evaluate(function: str, values: dict) -> bool:
    """A Liberty function of ( ) ! & | over pins, at 0/1 `values`."""
    tokens = re.findall(r"[A-Za-z_]\w*|[()!&|]|\S", function)
    words = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}
    text = []
    for token in tokens:
        if token in words:
            text.append(words[token])
        elif token in values:
            text.append(str(bool(values[token])))
        else:
            raise ValueError(f"{function!r}: {token!r} is neither a pin nor an operator")
    return bool(eval("".join(text), {"__builtins__": {}}))


def sense(function: str, pin: str, inputs) -> str:
    """positive_unate, negative_unate or non_unate of `function` in `pin`."""
    others = [p for p in inputs if p != pin]
    rises = falls = False
    for k in range(2 ** len(others)):
        side = {p: (k >> n) & 1 for n, p in enumerate(others)}
        low = evaluate(function, {**side, pin: 0})
        high = evaluate(function, {**side, pin: 1})
        rises |= high and not low
        falls |= low and not high
    if rises and falls:
        return "non_unate"
    return "negative_unate" if falls else "positive_unate"
