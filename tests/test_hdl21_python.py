"""Choice of the Python for the Hdl21 environment, on stand-in interpreters."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "hdl21_python.sh"


def interpreter(folder, name, version):
    """A stand-in that prints version for any arguments, as the script's query would."""
    path = folder / name
    path.write_text(f"#!/bin/sh\necho '{version}'\n")
    path.chmod(0o755)
    return path


def choose(candidates):
    environment = dict(os.environ, HDL21_PYTHON=" ".join(str(path) for path in candidates))
    return subprocess.run(["sh", str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("version", ["3.11.7", "3.12.1"])
def test_supported_version_is_chosen(tmp_path, version):
    python = interpreter(tmp_path, "python", version)
    result = choose([python])
    assert result.returncode == 0
    assert result.stdout.strip() == str(python)


# first usable candidate wins, whichever comes first
@pytest.mark.parametrize("order", [("old", "good", "new"), ("new", "good", "old")])
def test_first_usable_candidate(tmp_path, order):
    versions = {"old": "3.10.13", "good": "3.12.1", "new": "3.13.5"}
    paths = [interpreter(tmp_path, name, versions[name]) for name in order]
    result = choose(paths)
    assert result.returncode == 0
    assert result.stdout.strip() == str(tmp_path / "good")


@pytest.mark.parametrize("version", ["3.13.0", "3.10.13"])
def test_version_just_outside_fails(tmp_path, version):
    python = interpreter(tmp_path, "python", version)
    result = choose([python])
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{python} is {version}" in result.stderr
    assert "needs Python 3.11 or 3.12" in result.stderr


def test_missing_interpreter_fails(tmp_path):
    result = choose([tmp_path / "absent"])
    assert result.returncode == 1
    assert f"{tmp_path / 'absent'} not found" in result.stderr


def test_garbled_version_fails(tmp_path):
    python = interpreter(tmp_path, "python", "Python three")
    result = choose([python])
    assert result.returncode == 1
    assert f"{python} gave no version" in result.stderr
