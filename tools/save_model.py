"""save_model -- writes one corner's fitted model coefficients to tests/cases/model_CORNER.txt (make model).

Reads the run folder that `signoff sim signoff/jinvo.toml model --corner CORNER --out build/model/CORNER`
left (build/model/CORNER/spec/model/CORNER/: model_coeffs.txt, command.log, cells.spice) and writes
the coefficients with a header naming the command, the date, the commit and the run's figures, so that
the logic bench, which runs once, reads every corner's fit from tests/cases/ (design review RV-9).
Exits non-zero if the run left no coefficients or no figures.
"""
import datetime
import os
import re
import subprocess
import sys

corner = sys.argv[1]
run = f"build/model/{corner}/spec/model/{corner}"
coeffs = os.path.join(run, "model_coeffs.txt")
log = os.path.join(run, "command.log")
if not (os.path.isfile(coeffs) and os.path.isfile(log)):
    sys.exit(f"save_model: no model run at {run}")
figs = dict(re.findall(r"(?m)^(\w+) = (\S+)$", open(log).read()))
need = ["fit_err_pct", "vsg_err_pct", "missed_codes", "cal_code"]
if any(n not in figs for n in need):
    sys.exit(f"save_model: {log} lacks {[n for n in need if n not in figs]}")
cells = open(os.path.join(run, "cells.spice")).read() if os.path.isfile(os.path.join(run, "cells.spice")) else ""
core = ("the ring as extracted, bias and d2s schematic" if re.search(r"(?m)^\* ring, extracted", cells)
        else "the ring's schematic: not the extracted core")
head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
# tracked files changed against the commit, but for the coefficient files themselves (make model at
# several corners side by side writes them)
dirty = [line[3:] for line in subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                             capture_output=True, text=True).stdout.splitlines()
         if not re.match(r"tests/cases/model_\w+\.txt$", line[3:])]
# the run's own time: when its command log was last written
now = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
out = f"tests/cases/model_{corner}.txt"
with open(out, "w") as f:
    f.write(f"# Generated: `make model CORNER={corner}` (benches/model.py through signoff sim; tools/save_model.py\n"
            f"# wrote this file), run of {now}, commit {head}"
            f"{' with uncommitted changes to ' + ', '.join(dirty) if dirty else ''}.\n"
            f"# The run: {run} ({core}). Its figures: fit_err_pct {figs['fit_err_pct']},\n"
            f"# vsg_err_pct {figs['vsg_err_pct']} (codes 4 and 28, never fitted), cal_code {figs['cal_code']}, "
            f"missed_codes {figs['missed_codes']}.\n"
            "# Read by model/vco_model.sv (+coeffs=) in the logic bench and make cal. Do not edit by hand.\n")
    for line in open(coeffs):
        if not line.startswith("#"):
            f.write(line)
print(f"save_model: {out}")
print(open(out).read(), end="")
