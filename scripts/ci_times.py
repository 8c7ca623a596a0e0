#!/usr/bin/env python3
"""Seconds a bench and corner from a sign-off run's folders, for doc/ci-times.md.

Usage: python3 scripts/ci_times.py [build/signoff/finestep]
Each run folder's time is from its deck (run.sp, written when the run starts) to the last file written in it. For
benches with mismatch samples the table gives the number of samples, their mean and the sum. The times are wall
seconds of one ngspice run on one core while the other runs share the machine, so they read longer than a run alone.
"""
import os
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(d):
    t0 = os.path.getmtime(d / "run.sp")
    t1 = max(os.path.getmtime(f) for f in d.iterdir())
    return t1 - t0


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff/finestep") / "spec"
    if not top.is_dir():
        sys.exit(f"ci_times: {top}: missing (run signoff run first)")
    single = defaultdict(dict)
    sampled = defaultdict(lambda: defaultdict(list))
    for d in sorted(top.glob("*/*/")):
        if not (d / "run.sp").exists():
            sys.exit(f"ci_times: {d}: no run.sp")
        bench, where = d.parent.name, d.name
        if "_sample_" in where:
            sampled[bench][where.split("_sample_")[0]].append(run_seconds(d))
        else:
            single[bench][where] = run_seconds(d)
    print("| bench | tt | slow | fast |")
    print("|---|---|---|---|")
    for b, c in sorted(single.items()):
        print(f"| {b} | " + " | ".join(f"{c[k]:.0f}" if k in c else "-" for k in ("tt", "slow", "fast")) + " |")
    for b, c in sorted(sampled.items()):
        cells = []
        for k in ("tt", "slow", "fast"):
            v = c.get(k)
            cells.append(f"{len(v)} x {sum(v) / len(v):.0f} = {sum(v):.0f}" if v else "-")
        print(f"| {b} (samples) | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
