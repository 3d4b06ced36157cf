"""Prints how many runs, and how many ngspice processes, a CI run had at work each minute (markdown).

Usage: python3 tools/ci_load.py BUILD_SIGNOFF_DIR [STEP_S]
BUILD_SIGNOFF_DIR is a clean clone's build/signoff after .ci/run (its jinvo and ring folders, and the
jinvo's planted faults' copies). Each run's span is read from its folder's files as tools/run_seconds.py
reads it; a run of band counts four processes, of model three, of flow two (benches/band.py,
benches/model.py, the flow's threads), every other run one. Design review RV-23: the cores' share.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from run_seconds import run_span  # noqa: E402  (the same reading of a run's span)

PROCS = {"band": 4, "model": 3, "flow": 2}


def spans(spec, cfg):
    out = []
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for point in sorted(os.listdir(folder)):
            p = os.path.join(folder, point)
            span = run_span(p) if os.path.isdir(p) else None
            if span:
                out.append((cfg, bench) + span)
    return out


root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
step = float(sys.argv[2]) if len(sys.argv) > 2 else 60.0
runs = []
for cfg in ("jinvo", "ring"):
    spec = os.path.join(root, cfg, "spec")
    if os.path.isdir(spec):
        runs += spans(spec, cfg)
    faults = os.path.join(root, cfg, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            s = os.path.join(faults, name, "run", "spec")
            if os.path.isdir(s):
                runs += spans(s, f"{cfg} fault")
if not runs:
    sys.exit(f"ci_load: no run folders under {root}")
t0 = min(r[2] for r in runs)
t1 = max(r[3] for r in runs)
print("| minute | runs | processes | what ran |")
print("|---|---|---|---|")
t = t0
while t < t1:
    act = [r for r in runs if r[2] <= t < r[3]]
    count = {}
    for cfg, bench, _, _ in act:
        key = f"{bench}" if cfg == "jinvo" else f"{cfg}: {bench}"
        count[key] = count.get(key, 0) + 1
    procs = sum(PROCS.get(b, 1) for _, b, _, _ in act)
    what = ", ".join(f"{k} {v}" for k, v in sorted(count.items()))
    print(f"| {(t - t0) / 60:.0f} | {len(act)} | {procs} | {what} |")
    t += step
