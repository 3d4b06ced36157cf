"""The comparison of averaging-ring settings on the eight-path bench (design review RV-22, RV-29; make phases_compare).

Usage: python3 tools/phases_compare.py SAMPLES SETTING [SETTING ...]
A SETTING is L1,L2: the rppd lengths in um of the first-stage and first-inverter rings (0.5 um wide; 10 um is
about 5.3 kOhm at 27 C, typical). Each setting runs the bench (make phases) with SAMPLES mismatch samples of
the fixed seed at typical, slow_cold and fast_hot, each at code 0, that corner's calibrated code (the code
the band search picks there, CI run of aa8e514: typ 8, slow_cold 4, fast_hot 14) and code 31, fed the
ring's recorded nodes at that corner and code (tests/cases/phases_in/). The same seeds draw the same
buffer devices in every setting (only the resistors' values differ), so the settings are compared on the
same draws. Prints a markdown table, a row a setting and point: the spacing's sigma, its systematic part
(the largest mean of a spacing), the worst spacing, the row's phase_err_deg worst and mean, the least
peak-to-peak kept on the s1 and s2 nodes, the phases' levels and the block's current; the run folders are
build/phases/CORNER_codeK_l1_L1_l2_L2_nSAMPLES. A point whose run fails prints "no value".
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POINTS = [("typ", 0), ("typ", 8), ("typ", 31), ("slow_cold", 0), ("slow_cold", 4), ("slow_cold", 31),
          ("fast_hot", 0), ("fast_hot", 14), ("fast_hot", 31)]
FIGS = ("spacing_sigma_deg", "spacing_mean_worst_deg", "spacing_worst_deg", "phase_err_worst_deg",
        "phase_err_mean_deg")


def table_value(text, name, col):
    """A column of phases_stats.py's table row for a figure: 1 mean, 3 least, 4 greatest."""
    m = re.search(rf"(?m)^{name}\s+\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    return float(m.group(col)) if m else None


def main():
    samples = sys.argv[1]
    settings = [s.split(",") for s in sys.argv[2:]]
    print("| rings l1 / l2 (um) | corner | code | spacing sigma (deg) | largest mean (deg) | worst spacing (deg) "
          "| phase_err worst / mean (deg) | s1 / s2 least pp (V) | out low / high (V, worst) | idd (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    bad = 0
    for l1, l2 in settings:
        for corner, code in POINTS:
            run = f"build/phases/{corner}_code{code}_l1_{l1}_l2_{l2}_n{samples}"
            done = subprocess.run(["make", "-s", "phases", f"CORNER={corner}", f"CODE={code}", f"SAMPLES={samples}",
                                   "J=8", f"L1={l1}", f"L2={l2}", f"PH_RUN={run}"], cwd=ROOT,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            with open(os.path.join(ROOT, run + ".txt"), "w") as f:
                f.write(done.stdout)
            g = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout))
            if done.returncode != 0 or any(k not in g for k in FIGS):
                print(f"| {l1} / {l2} | {corner} | {code} | no value ({run}.txt) | | | | | | |", flush=True)
                bad += 1
                continue
            v = {k: float(g[k]) for k in FIGS}
            s1 = table_value(done.stdout, "s1_pp_min_v", 3)
            s2 = table_value(done.stdout, "s2_pp_min_v", 3)
            lo = table_value(done.stdout, "out_low_v", 4)
            hi = table_value(done.stdout, "out_high_v", 3)
            idd = table_value(done.stdout, "idd_ua", 1)
            print(f"| {l1} / {l2} | {corner} | {code} | {v['spacing_sigma_deg']:.2f} | {v['spacing_mean_worst_deg']:.2f} "
                  f"| {v['spacing_worst_deg']:.2f} | {v['phase_err_worst_deg']:.2f} / {v['phase_err_mean_deg']:.2f} "
                  f"| {s1:.3f} / {s2:.3f} | {lo:.3f} / {hi:.3f} | {idd:.0f} |", flush=True)
    return 1 if bad else 0


sys.exit(main())
