import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(tmp_path, target):
    """Commands that make would run for a target in a fresh clone, which has no .venv yet."""
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "cells").mkdir()
    result = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("target", ["pytest", "build/gds/isf_dly200_1.gds"])
def test_fresh_clone_makes_the_venv_before_python_runs(tmp_path, target):
    lines = dry_run(tmp_path, target)
    made = [index for index, line in enumerate(lines) if line.startswith("python3 -m venv .venv")]
    installed = [index for index, line in enumerate(lines) if "pip install" in line and "requirements.txt" in line]
    used = [index for index, line in enumerate(lines) if line.startswith(".venv/bin/python -m ") and "pip" not in line]
    assert made and installed and used
    assert made[0] < installed[0] < used[0]
