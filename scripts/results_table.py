#!/usr/bin/env python3
"""Writes the README's results table from a sign-off run's spec/values.csv.

Usage: python3 scripts/results_table.py [build/signoff/finestep/spec/values.csv] [--readme README.md]
With --readme, the lines between '<!-- results: begin -->' and '<!-- results: end -->' are replaced; otherwise
the table is printed. Limits and units come from signoff/finestep.limits.toml and signoff/finestep.toml. For rows
with mismatch samples the worst sample of each corner is shown (the largest for an upper limit, the smallest for
a lower one). A row that the run did not measure shows '-'. Every figure is the run's own: the netlist column says
whether it came from the schematic or an extracted layout. signoff calls a bench's netlist 'schematic' while any of
its blocks is; where the configuration gives the drawn switch cells their extracted netlists (every bench of it
simulates them), such a figure is written 'extracted switch cells'.
"""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def rows_in_order():
    specs = []
    for f in ["signoff/finestep.limits.toml", "signoff/finestep.toml"]:
        specs += tomllib.loads((ROOT / f).read_text()).get("spec", [])
    return specs


def drawn_cells():
    cells = tomllib.loads((ROOT / "signoff/finestep.toml").read_text()).get("cell", [])
    return [c["name"] for c in cells if c.get("extracted") or c.get("layout")]


def limit_text(s):
    unit = s.get("unit", "")
    if "min" in s and "max" in s:
        return f"{s['min']:g} to {s['max']:g} {unit}".strip()
    if "max" in s:
        return f"≤ {s['max']:g} {unit}".strip()
    return f"≥ {s['min']:g} {unit}".strip()


def main(argv):
    args = argv[1:]
    readme = None
    if "--readme" in args:
        i = args.index("--readme")
        readme = Path(args[i + 1])
        del args[i:i + 2]
    path = Path(args[0]) if args else ROOT / "build/signoff/finestep/spec/values.csv"
    if not path.exists():
        sys.exit(f"results_table: {path}: missing (run signoff run signoff/finestep.toml first)")
    vals = defaultdict(lambda: defaultdict(list))
    nets = defaultdict(set)
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0]
            vals[r["row"]][corner].append(float(r["value"]))
            nets[r["row"]].add(r["netlist"])
    pending = {ln.split()[0].split(":")[-1] for ln in (ROOT / "signoff/pending").read_text().splitlines()
               if ln.strip() and ln.split()[0].startswith("finestep:spec:")}
    drawn = drawn_cells()
    out = ["| row | limit | tt | slow | fast | from | status |", "|---|---|---|---|---|---|---|"]
    for s in rows_in_order():
        name = s["name"]
        pick = min if ("min" in s and "max" not in s) else max
        measured = name in vals
        cells = []
        for c in CORNERS:
            v = vals[name].get(c) if measured else None
            cells.append(f"{pick(v):.4g}" if v else "-")
        if not measured:
            status = "no bench yet" if name in pending else "not measured"
            if s.get("stretch"):
                status += " (stretch)"
        else:
            ok = all((("min" not in s) or x >= s["min"]) and (("max" not in s) or x <= s["max"])
                     for vs in vals[name].values() for x in vs)
            status = "met" if ok else "missed"
            if s.get("stretch"):
                status += " (stretch)"
            elif not ok and name in pending:
                status += " (pending)"
        kinds = nets.get(name, set())
        if drawn and kinds == {"schematic"}:
            kinds = {"extracted switch cells"}
        src = "/".join(sorted(kinds)) or "-"
        n = s.get("samples")
        label = f"{name} ({n} samples)" if n else name
        out.append(f"| {label} | {limit_text(s)} | " + " | ".join(cells) + f" | {src} | {status} |")
    table = "\n".join(out)
    if readme is None:
        print(table)
        return 0
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"results_table: {readme} has no '{BEGIN}' ... '{END}' markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
