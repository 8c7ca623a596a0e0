"""Shared paths and helpers for the measurement tests."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


def case(name):
    return os.path.join(CASES, name)


def run_script(name, *args, env_dir=None):
    """Run meas/NAME.py as signoff does (from the project's root); returns the CompletedProcess."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, os.path.join("meas", f"{name}.py"), *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(stdout):
    """`name = number` lines -> dict; any other line fails the test."""
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


def data_lines(path):
    with open(path) as f:
        return [l for l in f.read().splitlines() if l.strip() and not l.startswith("#")]


@pytest.fixture
def write(tmp_path):
    def _write(name, lines):
        p = tmp_path / name
        p.write_text("".join(l + "\n" for l in lines))
        return p
    return _write
