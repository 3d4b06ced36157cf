"""Each stage's share of the phase spacing spread, on the eight-path bench (design review RV-21, RV-31).

Usage: python3 tools/phases_shares.py CORNER CODE SAMPLES [GROUP ...]
For each group of devices, a copy of the project under build/phases_shares/GROUP has the kit's mismatch
switched off (mm_ok=0 on the instance line) on every device of cells/d2s.spice and every ring resistor of
cells/phases.spice except that group's, and the eight-path bench runs SAMPLES mismatch samples of the fixed
seed at CORNER and CODE there (signoff sim benches/records.toml phases, 8 cores); tools/phases_stats.py gives
the spacings' spread. Groups: pair (xm1, xm2), mirror (xm3, xm4), tail (xm5), inv1 (xm6, xm7), inv2 (xm8,
xm9), clamp (xm10), rings (the sixteen rppd), all (nothing switched off: the product) and none (every one
switched off: the bias block's draw alone, common to all eight phases); or devices by name joined by '+'
(xm8, xm6+xm7). Prints one line a group: the
spacing's sigma, its worst, the row's phase_err_deg worst and mean, the path sigma. The product's files are
never touched. Switching devices off shifts the random sequence of the others, so the shares are compared
as statistics over the samples, not sample against sample (the kit notes, "How this kit's mismatch scales").
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GROUPS = {"pair": ("xm1", "xm2"), "mirror": ("xm3", "xm4"), "tail": ("xm5",), "inv1": ("xm6", "xm7"),
          "inv2": ("xm8", "xm9"), "clamp": ("xm10",), "rings": ("xr",), "all": None, "none": ()}
SUMMARY = ("spacing_sigma_deg", "spacing_worst_deg", "phase_err_worst_deg", "phase_err_mean_deg", "path_sigma_ps",
           "idd_ua")


def device(line):
    """The instance name of a device line of d2s or avg_link (xm1a, xr), or None."""
    m = re.match(r"(xm\d+)[ab] |(xr) ", line)
    return (m.group(1) or m.group(2)) if m else None


def patched(text, keep):
    out = []
    for line in text.splitlines():
        d = device(line)
        if d is not None and keep is not None and not any(d == k for k in keep):
            line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def tree(group):
    dst = os.path.join(ROOT, "build", "phases_shares", group)
    shutil.rmtree(dst, ignore_errors=True)
    os.makedirs(os.path.join(dst, "tests", "cases"))
    for d in ("benches", "cells", "signoff"):
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dst, d))
    shutil.copytree(os.path.join(ROOT, "tests", "cases", "phases_in"), os.path.join(dst, "tests", "cases", "phases_in"))
    os.symlink(os.path.join(ROOT, "build"), os.path.join(dst, "build"))
    keep = GROUPS[group] if group in GROUPS else tuple(group.split("+"))
    for cell in ("d2s", "phases"):
        p = os.path.join(dst, "cells", cell + ".spice")
        with open(p) as f:
            text = f.read()
        with open(p, "w") as f:
            f.write(patched(text, keep))
    return dst


def main():
    corner, code, samples = sys.argv[1], sys.argv[2], sys.argv[3]
    groups = sys.argv[4:] or list(GROUPS)
    rows = []
    for g in groups:
        dst = tree(g)
        out = os.path.join(ROOT, "build", "phases_shares", f"run_{corner}_code{code}_{g}_n{samples}")
        log = out + ".log"
        with open(log, "w") as f:
            subprocess.run(["signoff", "sim", "benches/records.toml", "phases", "--corner", corner, "--samples", samples,
                            "-j", "8", "--at", f"code={code}", "--out", out], cwd=dst, stdout=f, stderr=subprocess.STDOUT)
            f.flush()
            st = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "phases_stats.py"), out],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            f.write(st.stdout)
        got = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", st.stdout))
        m = re.search(r"(?m)^idd_ua\s+\d+\s+(\S+)", st.stdout)
        if m:
            got["idd_ua"] = m.group(1)
        if st.returncode != 0 or "spacing_sigma_deg" not in got:
            print(f"{g:7s} no value (see {os.path.relpath(log, ROOT)})", flush=True)
            rows.append(False)
            continue
        print(f"{g:7s} " + " ".join(f"{k} = {float(got[k]):.3f}" for k in SUMMARY if k in got), flush=True)
        rows.append(True)
    return 0 if all(rows) else 1


sys.exit(main())
