"""ngspice runner."""
import os
import re
import subprocess
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_SPINIT = "sky130A/libs.tech/combined/spinit"
# Runs have no limit in seconds, so a .tran of more steps than this is refused before the run.
TRAN_MAX_POINTS = 100_000
DECK = "deck.spice"
NGSPICE = "ngspice"

# Lines of ngspice's output that mean the run or a measure failed. A warning line such as
# "gmin stepping failed" is not matched; the missing-measure check still catches its outcome.
_ERROR = [re.compile(p, re.I) for p in (
    r"^\s*error\b", r"^\s*\.meas\w*\s.*\bfailed", r"no such vector", r"could not find",
    r"simulation interrupted", r"timestep too small", r"^\s*doanalyses:",
)]
_MEAS_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


class SimError(RuntimeError):
    """An ngspice run that did not give every requested measure; names the run folder."""

    def __init__(self, run_dir, message: str):
        self.run_dir = Path(run_dir)
        super().__init__(f"run {self.run_dir}: {message}")


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (1n, 10p, 2meg, 1e-9) as a float."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def kit_file(rel: str, run_dir="(no run)") -> Path:
    """$PDK_ROOT/`rel`; SimError when PDK_ROOT is unset or the file is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError(run_dir, f"PDK_ROOT is not set; the runner needs $PDK_ROOT/{rel}")
    path = Path(root) / rel
    if not path.is_file():
        raise SimError(run_dir, f"{path} is missing (PDK_ROOT={root})")
    return path


def _cards(lines: list[str]) -> list[str]:
    """Deck lines with '+' continuations joined, comments and blanks dropped."""
    cards: list[str] = []
    for line in lines:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:].strip()
        else:
            cards.append(s)
    return cards


def _check_deck(run_dir: Path, lines: list[str], control: bool = False) -> list[str]:
    """Refuse a deck the runner cannot run as one bounded run; return its .meas names.

    A control deck must hold a .control block, whose tran lines are bounded as .tran cards are.
    """
    cards = _cards(lines[1:])
    if not cards or cards[-1].lower() != ".end":
        raise SimError(run_dir, "the deck does not end with .end")
    if control and not any(card.lower() == ".control" for card in cards):
        raise SimError(run_dir, "the deck has no .control block")
    names = []
    for card in cards:
        tok = card.split()
        key = tok[0].lower()
        if key == ".lib":
            raise SimError(run_dir, f"the deck has its own .lib card ({card}); "
                                    "the runner adds the model library")
        if key == ".tran" or (control and key == "tran"):
            try:
                tstep, tstop = spice_number(tok[1]), spice_number(tok[2])
            except (IndexError, ValueError) as e:
                raise SimError(run_dir, f"cannot read the {key} card {card!r}: {e}") from e
            if tstep <= 0 or tstop / tstep > TRAN_MAX_POINTS:
                raise SimError(run_dir, f"{key} {tok[1]} {tok[2]} asks for more than "
                                        f"{TRAN_MAX_POINTS} steps (tstop/tstep)")
        if key in (".meas", ".measure"):
            if len(tok) < 3:
                raise SimError(run_dir, f"cannot read the measure card {card!r}")
            names.append(tok[2].lower())
    return names


def _errors(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines()
            if not line.lstrip().startswith("Circuit:") and any(p.search(line) for p in _ERROR)]


def _measures(run_dir: Path, stdout: str) -> dict[str, float]:
    """The `name = value` lines of ngspice's measurement blocks."""
    out: dict[str, float] = {}
    inside = False
    for line in stdout.splitlines():
        s = line.strip()
        if s.startswith("Measurements for"):
            inside = True
            continue
        if s.startswith(("Total analysis time", "Doing analysis", "Circuit:")):
            inside = False
            continue
        m = _MEAS_LINE.match(line) if inside else None
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise SimError(run_dir, f"measure {m.group(1)} has no value: {s}") from None
    return out


def _run(deck_text: str, run_dir: Path, corner: str, control: bool) -> tuple[str, list[str]]:
    """Check and run a deck at `corner` in a new `run_dir`; its output and .meas names."""
    if corner not in CORNERS:
        raise SimError(run_dir, f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    lib = kit_file(MODEL_LIB, run_dir)
    if not re.search(rf"^\.lib\s+{re.escape(corner)}\s*$", lib.read_text(), re.M | re.I):
        raise SimError(run_dir, f"{lib} has no section .lib {corner}")
    spinit = kit_file(KIT_SPINIT, run_dir)
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise SimError(run_dir, "the deck has no title line")
    names = _check_deck(run_dir, lines, control)
    if run_dir.exists() and (not run_dir.is_dir() or any(run_dir.iterdir())):
        raise SimError(run_dir, "the run folder is already used (one run folder per run)")
    run_dir.mkdir(parents=True, exist_ok=True)

    # Write the kit's spinit with one thread added as .spiceinit, because ngspice reads
    # .spiceinit from its working folder.
    (run_dir / ".spiceinit").write_text(
        spinit.read_text().rstrip("\n") + "\n* oxflo: one thread per run\nset num_threads=1\n")
    # Put the corner's .lib after the title line, because ngspice never reads line 1 as a card.
    (run_dir / DECK).write_text(
        "\n".join([lines[0], f'.lib "{lib}" {corner}'] + lines[1:]) + "\n")
    try:
        proc = subprocess.run([NGSPICE, "-b", DECK], cwd=run_dir, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except OSError as e:
        raise SimError(run_dir, f"cannot start {NGSPICE}: {e}") from e
    (run_dir / "ngspice.out").write_text(proc.stdout)
    (run_dir / "ngspice.err").write_text(proc.stderr)

    errors = _errors(proc.stderr) + _errors(proc.stdout)
    if proc.returncode != 0 or errors:
        raise SimError(run_dir, f"ngspice exited with {proc.returncode}"
                                + (": " + " | ".join(errors[:5]) if errors else "")
                                + "; see ngspice.out and ngspice.err")
    return proc.stdout, names


def run_deck(deck_text: str, run_dir, corner: str, measures=()) -> dict[str, float]:
    """Run `deck_text` at `corner` in a new `run_dir`; return the deck's measures and `measures`."""
    run_dir = Path(run_dir)
    stdout, wanted = _run(deck_text, run_dir, corner, control=False)
    wanted += [m.lower() for m in measures if m.lower() not in wanted]
    results = _measures(run_dir, stdout)
    missing = [m for m in wanted if m not in results]
    if missing:
        raise SimError(run_dir, f"measure(s) missing from the output: {', '.join(missing)}")
    return results


# A control-block deck prints each result as one line "@ name value".
_TAGGED = re.compile(r"^@ (\S+)\s*(.*)$")


def run_control(deck_text: str, run_dir, corner: str, tags) -> dict[str, float]:
    """Run a deck whose .control block echoes `@ name value` lines; return every tag in `tags`.

    The models are loaded once for all the block's analyses. Any ngspice error, such as a
    measure out of its interval, fails the run, as does a tag that is missing or not a number.
    """
    run_dir = Path(run_dir)
    stdout, _ = _run(deck_text, run_dir, corner, control=True)
    results: dict[str, float] = {}
    for line in stdout.splitlines():
        m = _TAGGED.match(line.strip())
        if not m:
            continue
        try:
            results[m.group(1)] = float(m.group(2))
        except ValueError:
            raise SimError(run_dir, f"result {m.group(1)} is not a number: {line.strip()!r}") \
                from None
    missing = [t for t in tags if t not in results]
    if missing:
        raise SimError(run_dir, f"{len(missing)} result(s) missing from the output: "
                                f"{', '.join(missing[:5])}")
    return results
