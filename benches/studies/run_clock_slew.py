"""Clock-slew study of oxf_inv_x1."""
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from oxflo.sim.ngspice import run_deck  # noqa: E402

DECK = ROOT / "benches/studies/clock_slew.sp"
RUNS = ROOT / "build/study/clock_slew"
# corner name (as signoff/oxflo.toml) -> (model section, VDD in V, temperature in C)
CORNERS = {"tt_025C_1v80": ("tt", 1.8, 25), "ss_100C_1v60": ("ss", 1.6, 100)}
SLEWS = {"50p": 50e-12, "1n": 1e-9}  # 20-80 % input slew
RAMP_PER_SLEW = 1 / 0.6  # full 0-100 % ramp of a linear edge over its 20-80 % slew


def _set(text: str, pattern: str, line: str) -> str:
    """Replace the one deck line that matches `pattern` by `line`."""
    new, n = re.subn(pattern, line, text, flags=re.M | re.I)
    if n != 1:
        raise SystemExit(f"{DECK}: expected one line matching {pattern!r}, found {n}")
    return new


def deck_for(vdd: float, temp: float, slew: str) -> str:
    """The study deck with its supply, temperature and slew set and its .include made absolute."""
    text = DECK.read_text()
    text = re.sub(r"^(\.include\s+)(\S+)",
                  lambda m: m.group(1) + str((DECK.parent / m.group(2)).resolve()),
                  text, flags=re.M | re.I)
    text = _set(text, r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}")
    text = _set(text, r"^\.param\s+slew\s*=.*$", f".param slew={slew}")
    return _set(text, r"^\.temp\s.*$", f".temp {temp}")


def main() -> None:
    # Empty the run folders first, because the runner refuses a used one.
    if RUNS.exists():
        shutil.rmtree(RUNS)
    res = {}
    for corner, (section, vdd, temp) in CORNERS.items():
        for slew in SLEWS:
            run = RUNS / f"{corner}_{slew}"
            res[corner, slew] = run_deck(deck_for(vdd, temp, slew), run, section)

    print("| corner | slew 20-80 % | full ramp (ps) | VM DC offset (mV) | "
          "Vin at Y = VDD/2 offset, A rise / A fall (mV) | tphl (ps) | tplh (ps) | run |")
    print("|---|---|---|---|---|---|---|---|")
    for (corner, slew), m in res.items():
        vdd = CORNERS[corner][1]
        print(f"| {corner} | {slew} | {SLEWS[slew] * RAMP_PER_SLEW * 1e12:.0f} | "
              f"{(m['vm_dc'] - vdd / 2) * 1e3:+.1f} | {_offset(m['vm_arise'], vdd)} / "
              f"{_offset(m['vm_afall'], vdd)} | {m['tphl'] * 1e12:.1f} | "
              f"{m['tplh'] * 1e12:.1f} | {(RUNS / f'{corner}_{slew}').relative_to(ROOT)} |")

    # On a linear edge, an output that crosses VDD/2 when the input passes VM moves, against
    # the input's 50 % point, by (VM - VDD/2) / VDD x ramp: later for A rising (tphl) when VM
    # is above VDD/2, earlier for A falling (tplh). Half the difference of the two shifts is
    # that part; half their sum is the part common to both edges.
    fast, slow = SLEWS
    d_ramp = (SLEWS[slow] - SLEWS[fast]) * RAMP_PER_SLEW
    print()
    print(f"| corner | edge | shift {fast} -> {slow} (ps) | hand: offset/VDD x ramp {slow} (ps) "
          f"| hand: offset/VDD x (ramp {slow} - ramp {fast}) (ps) | shift / hand | "
          "within 2x |")
    print("|---|---|---|---|---|---|---|")
    for corner, (_, vdd, _) in CORNERS.items():
        a, b = res[corner, slow], res[corner, fast]
        offset = a["vm_dc"] - vdd / 2
        shifts = {"tphl": a["tphl"] - b["tphl"], "tplh": a["tplh"] - b["tplh"]}
        rows = [(edge, shifts[edge], sign) for edge, sign in (("tphl", 1), ("tplh", -1))]
        rows += [("(tphl-tplh)/2", (shifts["tphl"] - shifts["tplh"]) / 2, 1),
                 ("(tphl+tplh)/2", (shifts["tphl"] + shifts["tplh"]) / 2, 0)]
        for edge, shift, sign in rows:
            if not sign:
                print(f"| {corner} | {edge} | {shift * 1e12:+.1f} | 0 | 0 | - | - |")
                continue
            hand_full = sign * offset / vdd * SLEWS[slow] * RAMP_PER_SLEW
            hand = sign * offset / vdd * d_ramp
            ratio = shift / hand
            print(f"| {corner} | {edge} | {shift * 1e12:+.1f} | {hand_full * 1e12:+.1f} | "
                  f"{hand * 1e12:+.1f} | {ratio:+.2f} | {'yes' if 0.5 <= ratio <= 2 else 'no'} |")


def _offset(vin: float, vdd: float) -> str:
    """Vin - VDD/2 in mV, or a note when Y crossed VDD/2 only after A's ramp had ended."""
    if min(abs(vin), abs(vin - vdd)) < 1e-6:
        return "(after the ramp)"
    return f"{(vin - vdd / 2) * 1e3:+.1f}"


if __name__ == "__main__":
    main()
