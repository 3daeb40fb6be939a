"""Test setup."""
from pathlib import Path

import pytest

MISSES = Path(__file__).resolve().parent / "misses.txt"


def read_misses(path=MISSES):
    """misses.txt -> {test id: reason}; a line without a reason is an error."""
    out = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        tid, _, reason = line.partition(" ")
        if not reason.strip():
            raise pytest.UsageError(f"{path}: '{tid}' has no reason")
        out[tid] = reason.strip()
    return out


def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    for item in items:
        # Mark a listed miss xfail but not strict, so a miss that starts passing shows as XPASS.
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))
