"""Shared reading and reporting for the measurement scripts.

A table is whitespace-separated numbers, a fixed count a line (what ngspice's wrdata writes); lines starting
with # are comments. Anything else
(a missing file, an empty file, a short or long line, a word, NaN or inf) raises MeasError with the file and
line; a post script turns that into a message on stderr and a non-zero exit, never a figure.
"""
import math
import os
import sys

import numpy as np


class MeasError(Exception):
    """An input that cannot be read, or a figure that cannot be decided from it."""


def default_path(name):
    """$SIGNOFF_DIR/name; MeasError if SIGNOFF_DIR is not set."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError(f"no input path given and SIGNOFF_DIR is not set (looked for {name})")
    return os.path.join(d, name)


def _number(tok, path, lineno):
    try:
        x = float(tok)
    except ValueError:
        raise MeasError(f"{path}:{lineno}: not a number: {tok!r}") from None
    if not math.isfinite(x):
        raise MeasError(f"{path}:{lineno}: not a finite number: {tok!r}")
    return x


def data_lines(path):
    """(line number, tokens, line) for each line that is neither blank nor a # comment; MeasError if unreadable."""
    try:
        with open(path, encoding="ascii") as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        raise MeasError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MeasError(f"{path}: unreadable: {e}") from None
    out = []
    for n, line in enumerate(lines, 1):
        toks = line.split()
        if toks and not toks[0].startswith("#"):
            out.append((n, toks, line))
    return out


def read_table(path, ncols, min_rows=2):
    """Rows of exactly ncols finite numbers; blank lines and lines starting with # are skipped, nothing else is."""
    rows = []
    for n, toks, line in data_lines(path):
        if len(toks) != ncols:
            raise MeasError(f"{path}:{n}: {len(toks)} columns, expected {ncols}: {line.strip()[:80]!r}")
        rows.append([_number(t, path, n) for t in toks])
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} data rows, expected at least {min_rows}")
    return np.array(rows, dtype=float)


def check_time(t, path, what="time"):
    """A time column must rise strictly (a repeated or falling time means a garbled or spliced file)."""
    dt = np.diff(t)
    bad = np.nonzero(dt <= 0)[0]
    if bad.size:
        i = int(bad[0])
        raise MeasError(f"{path}: {what} does not rise at row {i + 2} ({t[i]:.6e} then {t[i + 1]:.6e})")


def report(figures, out=sys.stdout):
    """Print each figure as `name = number`."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def run_main(func):
    """Run a post script's main: MeasError -> message on stderr, exit status 2."""
    try:
        figures = func()
    except MeasError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    report(figures)
