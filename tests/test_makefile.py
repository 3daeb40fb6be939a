"""Makefile tests."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_dry_run_of_check_runs_nothing(tmp_path):
    # put a signoff on PATH that leaves a mark if anything calls it
    mark = tmp_path / "signoff-ran"
    stub = tmp_path / "bin" / "signoff"
    stub.parent.mkdir()
    stub.write_text(f"#!/bin/sh\ntouch {mark}\n")
    stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{stub.parent}:{os.environ['PATH']}")
    env.pop("MAKEFLAGS", None)
    print("make -n check")
    run = subprocess.run(["make", "-n", "check"], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "signoff run signoff/oxflo.toml" in run.stdout
    assert not mark.exists()
    assert "jobserver" not in run.stderr


def test_no_recipe_forces_jobs_on_a_submake():
    recipes = [line for line in (ROOT / "Makefile").read_text().splitlines()
               if line.startswith("\t")]
    assert not [line for line in recipes if "$(MAKE)" in line or "${MAKE}" in line]
    assert not [line for line in recipes if re.search(r"SUBMAKE\)[^;|]*\s-j", line)]
