"""Spread of the d2s block bench over a mismatch run (make d2s ... SAMPLES=N).

Usage: python3 tools/d2s_stats.py RUN_FOLDER
Reads every run's post.log under RUN_FOLDER/spec/d2s/ (one a mismatch sample, or the nominal run), and
prints for each figure the mean, the sample standard deviation, the worst distance from the mean in
sigmas, and the least and greatest value; then the spread of a path's delay in the form that moves a
phase spacing: each sample's two paths taken as two independent paths (sigma over all 2N delays about
the mean of their own path) and the worst of them, and that spread split into the two paths' difference
and their mean (apart_sigma_ps, together_sigma_ps). Exits non-zero when a run printed no figures or a
figure is missing from a run (a run with no value is a failed run, never left out).
"""
import glob
import os
import re
import sys
import numpy as np

run = sys.argv[1]
logs = sorted(glob.glob(os.path.join(run, "spec", "d2s", "*", "post.log")))
if not logs:
    sys.exit(f"no runs under {run}/spec/d2s")
figs = {}
bad = []
for log in logs:
    text = open(log).read()
    got = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text))
    if not got or "no value" in text:
        bad.append(os.path.basename(os.path.dirname(log)))
        continue
    for k, v in got.items():
        figs.setdefault(k, []).append(float(v))
n = len(logs) - len(bad)
print(f"d2s mismatch run {run}: {n} runs with figures, {len(bad)} without" + (f" ({', '.join(bad[:8])})" if bad else ""))
short = [k for k, v in figs.items() if len(v) != n]
print(f"{'figure':14s} {'mean':>10s} {'sigma':>9s} {'worst/sig':>9s} {'least':>10s} {'greatest':>10s}")
for k, v in figs.items():
    a = np.array(v)
    s = a.std(ddof=1) if a.size > 1 else 0.0
    worst = np.max(np.abs(a - a.mean())) / s if s > 0 else 0.0
    print(f"{k:14s} {a.mean():10.4g} {s:9.3g} {worst:9.2f} {a.min():10.4g} {a.max():10.4g}")
if n < 3:
    print(f"path_sigma_ps: no value ({n} runs; a spread needs a mismatch run, SAMPLES=N)")
elif "delay_a_ps" in figs and "delay_b_ps" in figs and not short:
    a, b = np.array(figs["delay_a_ps"]), np.array(figs["delay_b_ps"])
    dev = np.concatenate([a - a.mean(), b - b.mean()])
    s = np.sqrt(np.sum(dev ** 2) / (dev.size - 2))
    print(f"path_sigma_ps = {s:.4g}")
    print(f"path_worst_ps = {np.max(np.abs(dev)):.4g}")
    print(f"path_beyond_4sigma = {int(np.sum(np.abs(dev) > 4 * s))}")
    # the same spread split in two: what the two paths of one buffer do apart, sigma of (A - B)/sqrt(2),
    # and what they do together, sigma of (A + B)/2; a draw that moves both alike (the bench's bias
    # block, which in the macro is shared by all eight phases) shows only in the second
    print(f"apart_sigma_ps = {np.std(a - b, ddof=1) / np.sqrt(2):.4g}")
    print(f"together_sigma_ps = {np.std((a + b) / 2, ddof=1):.4g}")
if bad or short:
    sys.exit(f"runs without figures: {bad}; figures missing from some runs: {short}")
