"""Mid-scale carry glitch: net area of the 127->128 transition less the full-scale step scaled to one LSB.

Input: glitch_wave.txt from ngspice `wrdata glitch_wave.txt vd v(clk)`: four columns t vd t vclk, with
vd = v(outp) - v(outn) in volts. Update edges are the falling crossings of vclk at half its swing (min + max over
the file, halved); a falling crossing counts once the clock has been above 70% of its swing since the last one.
T is the median spacing of the update edges; every spacing must lie within 1% of it.

    glitch = integral over tau in [0, T] of
             [vd(t_c + tau) - vd_pre(t_c)] - (1/255) [vd(t_s + tau) - vd_pre(t_s)]

t_s is the update edge of the full-scale step 0->255 (index --step-edge), t_c that of a carry 127->128 (index
--carry-edge, given once a carry), all 0-based among the update edges. With several carries (128 held, and 128
followed by a code launched inside the measured period) the figure is the worst |glitch| of them. vd_pre(t_e), the level just before an edge, is the time average
of vd over [t_e - T/10, t_e]. vd is taken as piecewise linear between the written points, so the integrals are
exact for it. The full-scale step must be positive (vd rises), or the outputs are swapped.

Prints glitch_pvs = the worst |glitch| and glitch_net_pvs = that carry's signed glitch, in pV*s, glitch_carryK_pvs
(signed) for the K-th carry given (from 1), and the period period_ns.
Usage: python3 meas/glitch.py [glitch_wave.txt] --step-edge N --carry-edge M [--carry-edge M2 ...]
"""
import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.common import MeasError, check_time, default_path, read_table, run_main

FILE = "glitch_wave.txt"
PRE_FRACTION = 0.1     # vd_pre: average over the last tenth of a period before the edge
PERIOD_TOL = 0.01      # every update-edge spacing within 1% of the median
ARM_FRACTION = 0.7     # a falling crossing counts after the clock has been above 70% of its swing


def integral(t, v, a, b):
    """Integral of the piecewise-linear v(t) from a to b (t[0] <= a <= b <= t[-1])."""
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    def prim(x):
        i = int(np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2))
        vx = v[i] + (v[i + 1] - v[i]) * (x - t[i]) / (t[i + 1] - t[i])
        return cum[i] + 0.5 * (v[i] + vx) * (x - t[i])

    return prim(b) - prim(a)


def falling_edges(t, v):
    """Times of the falling crossings of v at half its swing, linearly interpolated."""
    vmin, vmax = float(v.min()), float(v.max())
    swing = vmax - vmin
    if swing <= 0.1:
        raise MeasError(f"the clock column does not switch (swing {swing:.3g} V)")
    mid = vmin + 0.5 * swing
    arm = vmin + ARM_FRACTION * swing
    cand = np.nonzero((v[:-1] >= mid) & (v[1:] < mid))[0]
    above = np.nonzero(v >= arm)[0]
    edges = []
    last = -1
    for i in cand:
        # armed only if the clock rose above `arm` after the previous accepted crossing
        j = np.searchsorted(above, last + 1)
        if j < above.size and above[j] <= i:
            edges.append(t[i] + (mid - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            last = i
    return np.array(edges)


def glitch_area(path, step_edge, carry_edge):
    """Figures of the glitch measurement (dict name -> value); MeasError if the input can't decide them.
    carry_edge is one edge index or a list of them; the worst carry decides glitch_pvs."""
    carries = [carry_edge] if isinstance(carry_edge, int) else list(carry_edge)
    if not carries:
        raise MeasError("no carry edge given")
    if len(set(carries)) != len(carries):
        raise MeasError("a carry edge is given twice")
    a = read_table(path, 4)
    t, vd, t2, vclk = a[:, 0], a[:, 1], a[:, 2], a[:, 3]
    if not np.allclose(t, t2, rtol=1e-9, atol=0.0):
        raise MeasError(f"{path}: the two time columns differ (not `wrdata vd v(clk)` output)")
    check_time(t, path)
    if step_edge < 0 or min(carries) < 0:
        raise MeasError("edge indices are 0-based and must not be negative")
    if step_edge in carries:
        raise MeasError("the step edge and a carry edge are the same edge")
    edges = falling_edges(t, vclk)
    need = max(step_edge, *carries) + 1
    if edges.size < need:
        raise MeasError(f"{path}: {edges.size} update (falling) clock edges, edge {need - 1} is missing")
    if edges.size < 2:
        raise MeasError(f"{path}: one update edge only, no clock period")
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    if np.any(np.abs(gaps - period) > PERIOD_TOL * period):
        k = int(np.argmax(np.abs(gaps - period)))
        raise MeasError(f"{path}: irregular clock: update edges {k} and {k + 1} are {gaps[k] * 1e9:.4g} ns apart, "
                        f"median period {period * 1e9:.4g} ns (an edge missing or extra)")
    t_s = float(edges[step_edge])
    t_cs = [float(edges[c]) for c in carries]
    w = PRE_FRACTION * period
    for name, te in [("step", t_s)] + [(f"carry {k + 1}", tc) for k, tc in enumerate(t_cs)]:
        if te - w < t[0]:
            raise MeasError(f"{path}: the file starts after {name} edge - T/10 ({(te - w) * 1e9:.4g} ns)")
        if te + period > t[-1]:
            raise MeasError(f"{path}: the file ends at {t[-1] * 1e9:.4g} ns, before the {name} edge + T "
                            f"({(te + period) * 1e9:.4g} ns)")

    def pre(te):
        return integral(t, vd, te - w, te) / w

    pre_s = pre(t_s)
    step_end = integral(t, vd, t_s + period - w, t_s + period) / w
    if step_end - pre_s <= 0:
        raise MeasError(f"{path}: the full-scale step at edge {step_edge} falls ({pre_s:.4g} V to {step_end:.4g} V): "
                        "outputs swapped or wrong edge")
    step_area = integral(t, vd, t_s, t_s + period) - pre_s * period
    nets = []
    for t_c in t_cs:
        carry_area = integral(t, vd, t_c, t_c + period) - pre(t_c) * period
        nets.append(carry_area - step_area / 255.0)
    net = max(nets, key=abs)
    out = {
        "glitch_pvs": abs(net) * 1e12,
        "glitch_net_pvs": net * 1e12,
        "period_ns": period * 1e9,
    }
    if len(nets) > 1:
        for k, n in enumerate(nets):
            out[f"glitch_carry{k + 1}_pvs"] = n * 1e12
    return out


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("path", nargs="?", help=f"waveform file (default $SIGNOFF_DIR/{FILE})")
    p.add_argument("--step-edge", type=int, required=True, help="0-based index of the full-scale step's update edge")
    p.add_argument("--carry-edge", type=int, required=True, action="append",
                   help="0-based index of a 127->128 update edge (once a carry; the worst decides)")
    args = p.parse_args(argv)
    return run_main(lambda: glitch_area(args.path or default_path(FILE), args.step_edge, args.carry_edge))


if __name__ == "__main__":
    main()
