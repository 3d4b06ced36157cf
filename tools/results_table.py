"""Prints the README's table of results from a signoff run's spec/values.csv (markdown).

Usage: python3 tools/results_table.py [build/signoff/jinvo]
Each cell is the row's figure at that corner: one value, or least..greatest over the row's points
(codes, vsg, mismatch samples); "-" where the row does not run at that corner. The netlist column says
what the row's runs simulated, read from the cells.spice that signoff wrote into each run's folder:
"extracted core" where every run of the row's bench held the ring as extracted (signoff's header line
"ring, extracted by ..."), the other blocks being schematics; else signoff's own word from values.csv
(which reads "schematic" wherever any block of a run is a schematic); the model, logic and flow rows say
what they judge. The band bench's calibrated code is read from its command log.
"""
import csv
import glob
import os
import re
import sys
import tomllib

run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jinvo"
corners = ["typ", "slow", "slow_cold", "fast", "fast_hot", "slow_cold_bcs"]
rows, units, nets = {}, {}, {}
with open(os.path.join(run, "spec", "values.csv")) as f:
    for r in csv.DictReader(f):
        corner = r["where"].split()[0]
        rows.setdefault(r["row"], {}).setdefault(corner, []).append(float(r["value"]))
        units[r["row"]] = r["unit"]
        nets.setdefault(r["row"], set()).add(r["netlist"])


# The specification's rows (the locked limits) and the project's own (signoff/jinvo.toml).
specs = (tomllib.load(open("signoff/jinvo.limits.toml", "rb"))["spec"]
         + tomllib.load(open("signoff/jinvo.toml", "rb")).get("spec", []))
bench_of = {r["name"]: r["figure"].split(".")[0] for r in specs}


# Rows whose figure is not a transistor run's: what they judge.
NOT_SPICE = {"logic": "RTL around the model (Icarus)", "flow": "routed band_search (OpenROAD)"}


def netlist(row):
    bench = bench_of.get(row, "?")
    if row == "logic_reset":
        return "band_search RTL alone (Icarus)"
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    if row == "search":
        return "model fitted to the extracted core (Icarus)"
    if row == "model_vsg":
        cells = glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice"))
        ext = cells and all(re.search(r"(?m)^\* ring, extracted by", open(c).read()) for c in cells)
        return "model against the extracted core" if ext else "model against " + ", ".join(sorted(nets[row]))
    cells = glob.glob(os.path.join(run, "spec", bench_of.get(row, "?"), "*", "cells.spice"))
    if cells and all(re.search(r"(?m)^\* ring, extracted by", open(c).read()) for c in cells):
        return "extracted core"
    return ", ".join(sorted(nets[row]))


def fmt(values):
    lo, hi = min(values), max(values)
    g = lambda v: f"{v:.4g}"
    return g(lo) if len(values) == 1 or g(lo) == g(hi) else f"{g(lo)}..{g(hi)}"


print("| row | unit | " + " | ".join(corners) + " | netlist |")
print("|---|---|" + "---|" * len(corners) + "---|")
for name, per in rows.items():
    cells = [fmt(per[c]) if c in per else "-" for c in corners]
    print(f"| {name} | {units[name]} | " + " | ".join(cells) + f" | {netlist(name)} |")
codes = []
for c in corners:
    log = os.path.join(run, "spec", "band", c, "command.log")
    m = re.search(r"(?m)^cal_code = (\d+)", open(log).read()) if os.path.exists(log) else None
    codes.append(m.group(1) if m else "not run")
print("| band code picked (band) | code | " + " | ".join(codes) + f" | {netlist('cal_freq')} |")
