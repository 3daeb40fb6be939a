"""Miss list tests."""
import ast

import pytest

from conftest import MISSES, read_misses

ROOT = MISSES.parent.parent


def test_every_miss_names_a_test():
    for tid in read_misses():
        path, _, name = tid.partition("::")
        f = ROOT / path
        assert f.is_file(), f"{tid}: no file {path}"
        names = {n.name for n in ast.walk(ast.parse(f.read_text())) if isinstance(n, ast.FunctionDef)}
        assert name.split("[")[0] in names, f"{tid}: no test {name} in {path}"


def test_a_miss_without_reason_fails(tmp_path):
    bad = tmp_path / "misses.txt"
    bad.write_text("# header\ntests/test_place.py::test_two_inverters_known_optimum\n")
    with pytest.raises(pytest.UsageError):
        read_misses(bad)
