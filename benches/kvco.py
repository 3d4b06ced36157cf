"""kvco -- the tuning plane at one corner: f at vsg 0.6, 0.7, 0.8, 0.9 and 1.0 V at each of the 32 band
codes (160 points), a record rather than a sign-off row (signoff command bench, benches/records.toml).

Run by `make kvco CORNER=...` (signoff sim benches/records.toml kvco --corner CORNER), which then writes
docs/kvco/CORNER.md with `python3 benches/kvco.py --table RUN_FOLDER COMMAND docs/kvco/CORNER.md`.

Each point is one short kicked run of the oscillator (benches/kicked.py on benches/core_bench.inc: bias,
ring, buffers and phase loads; en held high, the ring kicked from an initial condition, f from at least 10
settled cycles of c4's differential output). The kit's corner models and the cells (the ring as
extracted, once drawn) come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The points are split over three
ngspice processes run side by side, each one call of kicked.sweep stepping its points with alterparam;
the split balances the processes' simulated time (longest runs first, each to the least loaded).

Prints, as "name = number":
  f_codeCC_vsgV_ghz      f at each point (vsg 0p6 ... 1p0)
  settled_codeCC_vsgV    its settled cycles
  tune_down_codeCC_pct   at each code, f at vsg 0.6 V below f at 0.8 V, in percent of the latter
  tune_up_codeCC_pct     at each code, f at vsg 1.0 V above f at 0.8 V, in percent
  kvco_codeCC_ghz_per_v  at each code, the slope over 0.6..1.0 V: (f(1.0 V) - f(0.6 V)) / 0.4 V
and writes kvco.json (points, figures, corner, start and end of the run, commit, netlist) in
$SIGNOFF_DIR. Exits non-zero when a simulation fails or a point gives no frequency.
"""
import concurrent.futures
import datetime
import json
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

CODES = range(32)
VSGS = (0.6, 0.7, 0.8, 0.9, 1.0)
PROCESSES = 3


def tag(vsg):
    return f"{vsg:.1f}".replace(".", "p")


def split(points, n):
    """n lists of points with about equal simulated time: longest runs first, each to the least loaded
    list; each list is then put back in code and vsg order."""
    import kicked
    load = [0.0] * n
    out = [[] for _ in range(n)]
    for p in sorted(points, key=lambda p: -kicked.run_length(p["code"], p["vsg"])):
        k = load.index(min(load))
        out[k].append(p)
        load[k] += kicked.run_length(p["code"], p["vsg"])
    return [sorted(o, key=lambda p: (p["code"], p["vsg"])) for o in out]


def git(*args):
    done = subprocess.run(["git", *args], capture_output=True, text=True)
    return done.stdout.rstrip() if done.returncode == 0 else "unknown"


def run():
    import kicked
    import wave
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    extracted = bool(re.search(r"(?m)^\* ring, extracted by", netlist))
    start = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.monotonic()

    points = [{"code": c, "vsg": v} for c in CODES for v in VSGS]
    groups = split(points, PROCESSES)

    def one(k):
        name = f"kvco_{k}"
        title = f"kvco at {corner}: {len(groups[k])} points of the tuning plane, kicked from an initial condition"
        return kicked.sweep(folder, name, title, groups[k], vdd, temp)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(one, range(PROCESSES)))
    f, settled = {}, {}
    for group, res in zip(groups, results):
        for p, (f_ghz, n, _pp) in zip(group, res):
            f[(p["code"], p["vsg"])] = f_ghz
            settled[(p["code"], p["vsg"])] = n

    figures = {}
    for c in CODES:
        for v in VSGS:
            figures[f"f_code{c:02d}_vsg{tag(v)}_ghz"] = f[(c, v)]
            figures[f"settled_code{c:02d}_vsg{tag(v)}"] = settled[(c, v)]
    for c in CODES:
        down, up = wave.tuning_pct(f[(c, 0.8)], f[(c, 0.6)], f[(c, 1.0)])
        figures[f"tune_down_code{c:02d}_pct"] = down
        figures[f"tune_up_code{c:02d}_pct"] = up
        figures[f"kvco_code{c:02d}_ghz_per_v"] = (f[(c, 1.0)] - f[(c, 0.6)]) / 0.4
    for name, value in figures.items():
        print(wave.fmt(name, value) if not name.startswith("settled") else f"{name} = {value}")

    end = datetime.datetime.now(datetime.timezone.utc)
    dirty = [l[3:] for l in git("status", "--porcelain", "--", "benches", "cells", "layout", "signoff").splitlines()]
    record = {
        "corner": corner, "vdd": vdd, "temp": temp,
        "process": os.environ.get("SIGNOFF_PROCESS", "?"),
        "start": start.strftime("%Y-%m-%d %H:%M UTC"), "end": end.strftime("%Y-%m-%d %H:%M UTC"),
        "seconds": round(time.monotonic() - t0),
        "commit": git("rev-parse", "--short", "HEAD") + (" with uncommitted changes to " + ", ".join(dirty) if dirty else ""),
        "ring": "extracted" if extracted else "schematic",
        "run_folder": os.path.relpath(folder),
        "codes": list(CODES), "vsg": list(VSGS),
        "f_ghz": [[f[(c, v)] for v in VSGS] for c in CODES],
        "settled": [[settled[(c, v)] for v in VSGS] for c in CODES],
    }
    with open(os.path.join(folder, "kvco.json"), "w") as out:
        json.dump(record, out, indent=1)


def table(folder, command):
    """The markdown table of a run's kvco.json (code rows, vsg columns, tuning and kvco)."""
    r = json.load(open(os.path.join(folder, "kvco.json")))
    vsgs = r["vsg"]
    i6, i8, i10 = vsgs.index(0.6), vsgs.index(0.8), vsgs.index(1.0)
    ring = ("the extracted core (the ring as drawn and extracted, capacitance only, parallel devices merged; "
            "bias and buffers as schematics with their estimated wire loads)" if r["ring"] == "extracted"
            else "the schematic core (NOT the extraction)")
    lines = [
        f"# Tuning plane at {r['corner']}",
        "",
        f"Generated by `{command}` (benches/kvco.py) from the run of {r['start']} to {r['end']} "
        f"({r['seconds']} s, three ngspice processes), commit {r['commit']}, run folder {r['run_folder']}. "
        f"Corner {r['corner']}: {r['process']}, {r['vdd']:g} V, {r['temp']:g} C. Netlist: {ring}.",
        "",
        "Each point is a short kicked run of bias, ring, buffers and phase loads (benches/core_bench.inc), en "
        "held high; f is c4's settled frequency (at least 10 settled cycles; the least here: "
        f"{min(min(s) for s in r['settled'])}). Tuning: f at vsg 0.6 V and 1.0 V against f at 0.8 V; kvco: "
        "(f(1.0 V) - f(0.6 V)) / 0.4 V.",
        "",
        "| code | " + " | ".join(f"{v:.1f} V" for v in vsgs) + " | 0.6 V vs 0.8 V | 1.0 V vs 0.8 V | kvco |",
        "|---|" + "---|" * len(vsgs) + "---|---|---|",
    ]
    for c, f in zip(r["codes"], r["f_ghz"]):
        lines.append(f"| {c} | " + " | ".join(f"{x:.4f}" for x in f)
                     + f" | {(f[i6] / f[i8] - 1) * 100:+.1f}% | {(f[i10] / f[i8] - 1) * 100:+.1f}%"
                     + f" | {(f[i10] - f[i6]) / 0.4:.3f} |")
    lines += ["", "f in GHz; kvco in GHz/V."]
    f8 = [f[i8] for f in r["f_ghz"]]
    cal = min(range(len(f8)), key=lambda k: abs(f8[k] - 1.0))
    f = r["f_ghz"][cal]
    lines += ["", f"Code nearest 1.00 GHz at vsg 0.8 V: {r['codes'][cal]} ({f[i8]:.4f} GHz); there the tuning is "
              f"{(f[i6] / f[i8] - 1) * 100:+.1f}% at 0.6 V and {(f[i10] / f[i8] - 1) * 100:+.1f}% at 1.0 V, kvco "
              f"{(f[i10] - f[i6]) / 0.4:.3f} GHz/V."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "--table":
        # python3 benches/kvco.py --table RUN_FOLDER "COMMAND" [OUT.md]: the file is written only whole.
        text = table(sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "make kvco")
        if len(sys.argv) > 4:
            open(sys.argv[4], "w").write(text)
        else:
            sys.stdout.write(text)
    else:
        run()
