"""INL and DNL of the 8-bit transfer, built by superposition from the 14 codes that isolate the 12 segments.

Input: levels.txt, one line `code volts` a code (the differential level v(outp) - v(outn) at that code); lines
starting with # are comments. The default input holds exactly the codes 0, 255, 32, 64, 96, 128, 160, 192, 224
(unary prefixes: segment u_k adds L(32k) - L(32(k-1))) and 16, 8, 4, 2, 1 (binary segment b_j alone adds
L(2^j) - L(0)). The 256 levels are L(0) plus the weights of the segments that each code turns on. INL is taken
against the endpoint line through the superposed L(0) and L(255), DNL against that line's step, both in LSB:

    LSB = (L(255) - L(0)) / 255,  INL(c) = (L(c) - L(0)) / LSB - c,  DNL(c) = (L(c) - L(c-1)) / LSB - 1

Prints inl_lsb and dnl_lsb (worst magnitude), inl_max_lsb, inl_min_lsb, dnl_max_lsb, dnl_min_lsb (signed
extremes), and sup_residual_lsb: the measured L(255) less the superposed one, a check on the superposition.

With --full the file holds all 256 codes: the figures above are those of the full transfer, and the
superposition built from the same file's 14 codes is compared with it: inl_sup_lsb, dnl_sup_lsb and
sup_error_lsb (worst |full - superposed| over the 256 codes, in LSB).

A missing, duplicate or unexpected code, a garbled line, or a full scale that falls (outputs swapped) fails.
Usage: python3 meas/inl.py [levels.txt] [--full]
"""
import argparse
import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.common import MeasError, data_lines, default_path, run_main

FILE = "levels.txt"
UNARY_CODES = [32 * k for k in range(1, 8)]          # L(32k): unary segments u1..uk on, binary off
BINARY_CODES = [16, 8, 4, 2, 1]                      # b4..b0 alone
SEGMENT_CODES = sorted([0, 255] + UNARY_CODES + BINARY_CODES)


def read_levels(path):
    """{code: volts} from `code volts` lines; MeasError on a garbled line or a duplicate code."""
    levels = {}
    for n, toks, line in data_lines(path):
        if len(toks) != 2:
            raise MeasError(f"{path}:{n}: expected `code volts`: {line.strip()[:80]!r}")
        try:
            code = int(toks[0])
            volts = float(toks[1])
        except ValueError:
            raise MeasError(f"{path}:{n}: expected `code volts`: {line.strip()[:80]!r}") from None
        if not 0 <= code <= 255:
            raise MeasError(f"{path}:{n}: code {code} outside 0..255")
        if not math.isfinite(volts):
            raise MeasError(f"{path}:{n}: level is not a finite number: {toks[1]!r}")
        if code in levels:
            raise MeasError(f"{path}:{n}: code {code} appears twice")
        levels[code] = volts
    return levels


def check_codes(levels, expected, path):
    missing = sorted(set(expected) - set(levels))
    extra = sorted(set(levels) - set(expected))
    if missing:
        raise MeasError(f"{path}: missing code(s) {missing}")
    if extra:
        raise MeasError(f"{path}: unexpected code(s) {extra}")


def segment_weights(levels):
    """Unary weights u1..u7 and binary weights b0..b4 (volts) from the 14 isolating codes."""
    prefix = [levels[0]] + [levels[c] for c in UNARY_CODES]
    unary = np.diff(prefix)
    binary = np.array([levels[1 << j] - levels[0] for j in range(5)])
    return unary, binary


def superpose(levels):
    """The 256 levels built from L(0) and the 12 segment weights."""
    unary, binary = segment_weights(levels)
    codes = np.arange(256)
    u_prefix = np.concatenate(([0.0], np.cumsum(unary)))
    bits = (codes[:, None] >> np.arange(5)[None, :]) & 1
    return levels[0] + u_prefix[codes >> 5] + bits @ binary


def linearity(L, path, what):
    """Endpoint INL and DNL (in LSB) of 256 levels."""
    full_scale = L[255] - L[0]
    if not full_scale > 0:
        raise MeasError(f"{path}: {what} full scale L(255) - L(0) = {full_scale:.4g} V is not positive "
                        "(outputs swapped?)")
    lsb = full_scale / 255.0
    codes = np.arange(256)
    inl = (L - L[0]) / lsb - codes
    dnl = np.diff(L) / lsb - 1.0
    return inl, dnl, lsb


def figures_of(inl, dnl, prefix=""):
    return {
        f"inl{prefix}_lsb": float(np.max(np.abs(inl))),
        f"dnl{prefix}_lsb": float(np.max(np.abs(dnl))),
        f"inl{prefix}_max_lsb": float(np.max(inl)),
        f"inl{prefix}_min_lsb": float(np.min(inl)),
        f"dnl{prefix}_max_lsb": float(np.max(dnl)),
        f"dnl{prefix}_min_lsb": float(np.min(dnl)),
    }


def inl_dnl(path, full=False):
    """Figures of the INL/DNL measurement (dict name -> value); MeasError if the input can't decide them."""
    levels = read_levels(path)
    if full:
        check_codes(levels, range(256), path)
        measured = np.array([levels[c] for c in range(256)])
        inl, dnl, lsb = linearity(measured, path, "measured")
        sup = superpose(levels)
        inl_s, dnl_s, _ = linearity(sup, path, "superposed")
        out = figures_of(inl, dnl)
        out.update(figures_of(inl_s, dnl_s, "_sup"))
        out["sup_error_lsb"] = float(np.max(np.abs(measured - sup)) / lsb)
        return out
    check_codes(levels, SEGMENT_CODES, path)
    if not levels[255] - levels[0] > 0:
        raise MeasError(f"{path}: measured full scale L(255) - L(0) = {levels[255] - levels[0]:.4g} V is not "
                        "positive (outputs swapped?)")
    sup = superpose(levels)
    inl, dnl, lsb = linearity(sup, path, "superposed")
    out = figures_of(inl, dnl)
    out["sup_residual_lsb"] = float((levels[255] - sup[255]) / lsb)
    return out


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("path", nargs="?", help=f"levels file (default $SIGNOFF_DIR/{FILE})")
    p.add_argument("--full", action="store_true", help="the file holds all 256 codes (linearity-full)")
    args = p.parse_args(argv)
    return run_main(lambda: inl_dnl(args.path or default_path(FILE), args.full))


if __name__ == "__main__":
    main()
