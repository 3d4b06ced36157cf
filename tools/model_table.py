"""Prints the datasheet's table of the model's coefficients (markdown) from tests/cases/model_CORNER.txt.

Usage: python3 tools/model_table.py
One column a corner, in the order of the specification's corners and the project's fast_hot and slow_cold_bcs; each file's
header line names the run that fitted it, and its figures (fit and check errors, cal code) are printed
below the coefficients. Exits non-zero if a file is missing or lacks a coefficient.
"""
import re
import sys

CORNERS = ["typ", "slow", "slow_cold", "fast", "fast_hot", "slow_cold_bcs"]
NAMES = ["t0_ps", "t1_ps", "r", "h1", "h2", "h3", "kv", "kt", "vdd_c", "temp_c"]
UNITS = {"t0_ps": "ps", "t1_ps": "ps", "kv": "1/V", "kt": "1/C", "vdd_c": "V", "temp_c": "C"}
FIGS = ["fit_err_pct", "vsg_err_pct", "cal_code", "missed_codes"]

cols, figs, runs = {}, {}, {}
for c in CORNERS:
    text = open(f"tests/cases/model_{c}.txt").read()
    cols[c] = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [n for n in NAMES if n not in cols[c]]
    if missing:
        sys.exit(f"model_table: tests/cases/model_{c}.txt lacks {missing}")
    figs[c] = dict(re.findall(r"(\w+) (-?\d+(?:\.\d+)?)\b", text.split("\n# Read by")[0]))
    m = re.search(r"(\d{4}-\d\d-\d\d \d\d:\d\d UTC), commit (\w+)", text)
    runs[c] = f"{m.group(1)}, {m.group(2)}" if m else "?"

print("| coefficient | " + " | ".join(CORNERS) + " |")
print("|---|" + "---|" * len(CORNERS))
for n in NAMES:
    unit = f" ({UNITS[n]})" if n in UNITS else ""
    print(f"| {n}{unit} | " + " | ".join(f"{float(cols[c][n]):.4g}" for c in CORNERS) + " |")
for n in FIGS:
    print(f"| {n} (its run) | " + " | ".join(figs[c].get(n, "?") for c in CORNERS) + " |")
print("| fitted (make model) | " + " | ".join(runs[c] for c in CORNERS) + " |")
