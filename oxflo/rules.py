"""SKY130 rule table."""

import math
import tomllib
from collections.abc import Mapping
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "sky130.toml"

UNITS = ("um", "um2")
GRID_NM = 5          # x.1b, 0.005 um, as an integer in nm
GRID_TOL = 1e-9      # um; how far a length may sit from a whole nm

REQUIRED = (
    "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.9", "licon.11", "licon.14",
    "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2", "ct.4",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "via.1a", "via.4a", "via.5a",
    "nwell.1", "nwell.2a",
    "nsdm.1", "nsdm.2", "psdm.1", "psdm.2", "psdm.5a", "nsd.5b", "psd.5b",
    "nsd.10b", "psd.10b",
    "x.1b",
)


class RuleError(ValueError):
    """A rule table that cannot be used, or a rule that is not in it."""


def _on_grid(value):
    nm = round(value * 1000)
    return abs(value - nm / 1000) <= GRID_TOL and nm % GRID_NM == 0


class Rules(Mapping):
    """Rule name -> value; lengths in um, areas in um^2."""

    def __init__(self, values, units, path):
        self._values = dict(values)
        self._units = dict(units)
        self.path = Path(path)

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise RuleError(f"{self.path}: no rule {name!r}") from None

    def __contains__(self, name):
        return name in self._values

    def get(self, name, default=None):
        return self._values.get(name, default)

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)

    def unit(self, name):
        self[name]
        return self._units[name]

    def um(self, name):
        """A length rule in um; an area rule raises RuleError (use um2)."""
        value = self[name]
        if self._units[name] != "um":
            raise RuleError(f"{self.path}: rule {name!r} is an area ({self._units[name]}), not a length")
        return value

    def um2(self, name):
        """An area rule in um^2; a length rule raises RuleError (use um)."""
        value = self[name]
        if self._units[name] != "um2":
            raise RuleError(f"{self.path}: rule {name!r} is a length ({self._units[name]}), not an area")
        return value


def load_rules(path=None):
    """Read and check the rule table at path (default rules/sky130.toml); return Rules."""
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise RuleError(f"{path}: cannot read: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise RuleError(f"{path}: not valid TOML: {e}") from None

    table = data.get("rules")
    if not isinstance(table, dict):
        raise RuleError(f"{path}: no [rules.\"<name>\"] tables")

    values, units = {}, {}
    for name, rule in table.items():
        where = f"{path}: rule {name!r}"
        if not isinstance(rule, dict):
            raise RuleError(f"{where}: not a table")
        value = rule.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"{where}: value {value!r} is not a number")
        unit = rule.get("unit")
        if unit not in UNITS:
            raise RuleError(f"{where}: unit {unit!r} is not one of {', '.join(UNITS)}")
        if value < 0:
            raise RuleError(f"{where}: value {value} is negative")
        if unit == "um" and not _on_grid(value):
            raise RuleError(f"{where}: {value} um is off the {GRID_NM / 1000} um grid")
        values[name] = float(value)
        units[name] = unit

    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise RuleError(f"{path}: missing rule(s) {', '.join(repr(n) for n in missing)}")
    return Rules(values, units, path)
