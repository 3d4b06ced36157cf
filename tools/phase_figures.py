"""Prints the datasheet's tables of the phase paths' figures from a signoff run's tb_vco runs (markdown).

Usage: python3 tools/phase_figures.py [build/signoff/jinvo]
Reads every tb_vco run's post.log under RUN/spec/tb_vco/ (the records that benches/tb_vco_post.py prints:
phases_valid_ns, idd_held_ma, idd_ma and path_delay_*; design review RV-10, RV-11, RV-15) and prints
  1. each run without mismatch: corner and point, phases_valid_ns, idd_held_ma against idd_ma, the eight
     paths' mean delay, spread (greatest minus least) and sigma;
  2. the mismatch samples (the phase row's: typical, code 0): the same figures, least..greatest over the
     samples, with each sample's phase_err_deg.
A run whose log lacks a figure shows "none" there (the post script printed its reason in the log); a run
folder with no post.log at all stops the script with an error, since its figures cannot be told.
"""
import glob
import os
import re
import sys

run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jinvo"
dirs = sorted(glob.glob(os.path.join(run, "spec", "tb_vco", "*")))
if not dirs:
    sys.exit(f"phase_figures: no tb_vco runs under {run}/spec/tb_vco")
FIGS = ["phases_valid_ns", "idd_held_ma", "idd_ma", "path_delay_mean_ps", "path_delay_spread_ps",
        "path_delay_sigma_ps", "phase_err_deg"]
recs = []
for d in dirs:
    log = os.path.join(d, "post.log")
    if not os.path.exists(log):
        sys.exit(f"phase_figures: {d} has no post.log")
    got = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", open(log).read()))
    recs.append((os.path.basename(d), {k: float(got[k]) for k in FIGS if k in got}))


def cell(r, k, fmt="{:.3g}"):
    return fmt.format(r[k]) if k in r else "none"


print("| run | phases_valid_ns | idd_held_ma | idd_ma | path delay mean (ps) | spread (ps) | sigma (ps) |")
print("|---|---|---|---|---|---|---|")
for name, r in recs:
    if "_sample_" in name:
        continue
    print(f"| {name} | {cell(r, 'phases_valid_ns')} | {cell(r, 'idd_held_ma')} | {cell(r, 'idd_ma')} | "
          f"{cell(r, 'path_delay_mean_ps', '{:.1f}')} | {cell(r, 'path_delay_spread_ps', '{:.2f}')} | "
          f"{cell(r, 'path_delay_sigma_ps', '{:.2f}')} |")
samples = [(n, r) for n, r in recs if "_sample_" in n]
if samples:
    print()
    print("| mismatch sample | phase_err_deg | phases_valid_ns | idd_held_ma | path delay mean (ps) | spread (ps) | sigma (ps) |")
    print("|---|---|---|---|---|---|---|")
    for name, r in sorted(samples, key=lambda x: int(x[0].rsplit("_", 1)[1])):
        print(f"| {name} | {cell(r, 'phase_err_deg', '{:.2f}')} | {cell(r, 'phases_valid_ns')} | "
              f"{cell(r, 'idd_held_ma')} | {cell(r, 'path_delay_mean_ps', '{:.1f}')} | "
              f"{cell(r, 'path_delay_spread_ps', '{:.2f}')} | {cell(r, 'path_delay_sigma_ps', '{:.2f}')} |")
