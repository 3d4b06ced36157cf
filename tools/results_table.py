"""Prints the README's table of results from a signoff run's spec/values.csv (markdown).

Usage: python3 tools/results_table.py [build/signoff/jinvo]
Each cell is the row's figure at that corner: one value, or least..greatest over the row's points
(codes, vsg, mismatch samples); "-" where the row does not run at that corner. Every figure here is what that run simulated (its netlist column says
schematic or extracted); the band bench's calibrated code is read from its command log.
"""
import csv
import os
import re
import sys

run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jinvo"
corners = ["typ", "slow", "slow_cold", "fast", "fast_hot"]
rows, units, nets = {}, {}, {}
with open(os.path.join(run, "spec", "values.csv")) as f:
    for r in csv.DictReader(f):
        corner = r["where"].split()[0]
        rows.setdefault(r["row"], {}).setdefault(corner, []).append(float(r["value"]))
        units[r["row"]] = r["unit"]
        nets.setdefault(r["row"], set()).add(r["netlist"])


def fmt(values):
    lo, hi = min(values), max(values)
    g = lambda v: f"{v:.4g}"
    return g(lo) if len(values) == 1 or g(lo) == g(hi) else f"{g(lo)}..{g(hi)}"


print("| row | unit | " + " | ".join(corners) + " | netlist |")
print("|---|---|" + "---|" * len(corners) + "---|")
for name, per in rows.items():
    cells = [fmt(per[c]) if c in per else "-" for c in corners]
    print(f"| {name} | {units[name]} | " + " | ".join(cells) + f" | {', '.join(sorted(nets[name]))} |")
codes = []
for c in corners:
    log = os.path.join(run, "spec", "band", c, "command.log")
    m = re.search(r"(?m)^cal_code = (\d+)", open(log).read()) if os.path.exists(log) else None
    codes.append(m.group(1) if m else "not run")
print("| band code picked (band) | code | " + " | ".join(codes) + f" | {', '.join(sorted(nets.get('cal_freq', {'not run'})))} |")
