"""Spread of the eight-path bench (benches/phases_post.py) over a mismatch run.

Usage: python3 tools/phases_stats.py RUN [RUN ...]
A run is a folder RUN/spec/phases/NAME (RUN_GLOB, as signoff sim ... phases --out RUN writes it) that
holds one of LOGS; its figures are the
"name = number" lines of the first of LOGS present in it. For each RUN, prints:
  - the number of runs with figures and without; a run without is one whose log has no figures, a
    figure that is not a finite number, a "no value" line for any figure but valid_ns (a record, read by
    no row), or lacks one of the post script's figures (phases_post.FIGURES). Those are listed, and the
    script exits non-zero: a failed run is never left out of a spread in silence;
  - a table over the runs with figures: each figure's number of runs, mean, sample standard deviation,
    least and greatest;
  - the summary, as "name = number", over two runs or more when none failed:
      spacing_sigma_deg       sqrt of the mean over k = 0..7 of spacing_deg_k's sample variance across
                              the runs (the random part of a spacing)
      spacing_mean_worst_deg  the largest |mean over the runs| of any spacing_deg_k (the systematic part)
      spacing_worst_deg       the largest |spacing_deg_k| of any run and k
      phase_err_worst_deg     the largest phase_err_deg of any run (the row's measure)
      phase_err_mean_deg      the mean over the runs of phase_err_deg
      path_sigma_ps           the mean over the runs of path_delay_sigma_ps
      runs_over_4_deg         how many runs have phase_err_deg over 4
      runs_over_6_deg         how many runs have phase_err_deg over 6
    With one run (the nominal), the table alone and a line saying that a spread needs a mismatch run;
    where a run failed, the reason the summary is not printed.
Exits non-zero when a RUN holds no run or any run failed.
"""
import glob
import math
import os
import re
import sys
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import phases_post  # noqa: E402
import wave  # noqa: E402

LOGS = ("command.log", "post.log")  # a run's log: the first of these present in its folder (signoff
                                    # writes a command bench's output to command.log)
RUN_GLOB = "spec/phases/*"          # run folders under RUN (signoff sim ... phases --out RUN)
RECORDS = set(phases_post.RECORDS)  # figures whose "no value" does not fail a run
FIGURES = phases_post.FIGURES + phases_post.RECORDS


def run_folders(root):
    dirs = set()
    for name in LOGS:
        for p in glob.glob(os.path.join(root, RUN_GLOB, name)):
            dirs.add(os.path.dirname(p))
    return sorted(dirs)


def read_run(folder):
    """({name: value}, [reasons the run failed]) from the first of LOGS in folder."""
    log = next(os.path.join(folder, n) for n in LOGS if os.path.isfile(os.path.join(folder, n)))
    figs, why = {}, []
    for line in open(log, errors="replace").read().splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                why.append(f"{m.group(1)} = {m.group(2)} is not a number")
                continue
            if not math.isfinite(v):
                why.append(f"{m.group(1)} = {m.group(2)}")
                continue
            figs[m.group(1)] = v
        elif "no value" in line and not any(line.startswith(f"{r}: no value") for r in RECORDS):
            why.append(line.strip()[:120])
    if not figs:
        why.append(f"no figures in {os.path.basename(log)}")
    else:
        lack = [n for n in phases_post.FIGURES if n not in figs]
        if lack:
            why.append("lacks " + " ".join(lack[:6]) + (" ..." if len(lack) > 6 else ""))
    return figs, why


def stats(root):
    """Prints RUN's counts, table and summary; returns True when every run there gave its figures."""
    folders = run_folders(root)
    if not folders:
        print(f"phases run {root}: no run folder holding {' or '.join(LOGS)}")
        return False
    good, bad = [], []
    for d in folders:
        figs, why = read_run(d)
        name = os.path.relpath(d, root)
        (bad if why else good).append((name, figs if not why else why))
    print(f"phases run {root}: {len(good)} runs with figures, {len(bad)} without")
    for name, why in bad:
        print(f"  without: {name}: {why[0]}" + (f" (and {len(why) - 1} more)" if len(why) > 1 else ""))
    if good:
        print(f"over the {len(good)} runs with figures:")
        print(f"{'figure':22s} {'runs':>4s} {'mean':>10s} {'sigma':>9s} {'least':>10s} {'greatest':>10s}")
        for k in FIGURES:
            a = np.array([f[k] for _, f in good if k in f])
            if a.size == 0:
                print(f"{k:22s} {0:4d} {'none':>10s}")
                continue
            s = f"{a.std(ddof=1):9.3g}" if a.size > 1 else f"{'-':>9s}"
            print(f"{k:22s} {a.size:4d} {a.mean():10.4g} {s} {a.min():10.4g} {a.max():10.4g}")
    if bad:
        print(f"summary: no value ({len(bad)} of {len(folders)} runs failed; a spread without them would "
              f"leave out the runs most likely to be the worst)")
        return False
    if len(good) < 2:
        print(f"summary: no value ({len(good)} run: a spread needs a mismatch run, SAMPLES=N)")
        return True
    sp = np.array([[f[f"spacing_deg_{k}"] for k in range(8)] for _, f in good])
    err = np.array([f["phase_err_deg"] for _, f in good])
    for name, value in (("spacing_sigma_deg", math.sqrt(np.mean(sp.var(axis=0, ddof=1)))),
                        ("spacing_mean_worst_deg", np.max(np.abs(sp.mean(axis=0)))),
                        ("spacing_worst_deg", np.max(np.abs(sp))),
                        ("phase_err_worst_deg", err.max()),
                        ("phase_err_mean_deg", err.mean()),
                        ("path_sigma_ps", np.mean([f["path_delay_sigma_ps"] for _, f in good])),
                        ("runs_over_4_deg", int(np.sum(err > 4.0))),
                        ("runs_over_6_deg", int(np.sum(err > 6.0)))):
        print(wave.fmt(name, value))
    return True


if len(sys.argv) < 2:
    sys.exit("usage: python3 tools/phases_stats.py RUN [RUN ...]")
ok = [stats(r) for r in sys.argv[1:]]
if not all(ok):
    sys.exit("phases_stats: a run gave no figures, or a folder held no run: "
             + " ".join(r for r, g in zip(sys.argv[1:], ok) if not g))
