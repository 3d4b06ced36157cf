"""The datasheet's plots (make plots): small PNGs (700 x 450 px) in docs/plots/.

Usage: python3 tools/plots.py [--out docs/plots] --tb TB_RUN_FOLDER docs/kvco/CORNER.md ...

- f_vs_code.png: f against band code at vsg 0.8 V, one line a corner, from the 0.8 V column of each
  kvco table given (docs/kvco/CORNER.md, written by make kvco: the extracted core, each point a short
  kicked run); the 0.96 and 1.04 GHz lines bound the calibrated frequency (row cal_freq).
- kvco.png: f against vsg (0.6 ... 1.0 V) at each corner's calibrated code, taken as the code whose f
  at vsg 0.8 V in the same table is nearest 1.00 GHz (the table's last line, found by benches/kvco.py at
  full precision; the code the band search aims at, not the band bench's pick), with the vsg = 0.8 V
  point marked; the legend gives the code and kvco ((f(1.0 V) - f(0.6 V)) / 0.4 V).
- phases.png: ph0 ... ph7 over two periods at the end of a tb_vco record (typical corner, code 16, vsg
  0.8 V, from the DC point with en rising: `signoff sim signoff/jinvo.toml tb_vco --corner typ --samples 0
  --at code=16 --at vsg=0.8`), read from tb_vco.dat in TB_RUN_FOLDER; the window starts at a rising
  VDD/2 crossing of ph0, and each phase is drawn offset so that the 45 degree steps show.

Each plot's last line names its source: the kvco tables' runs (corner, date, commit, as their headers
say) or the tb_vco run folder, its record's date and the netlist it simulated.
"""
import argparse
import datetime
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wave  # noqa: E402

CORNERS = ["typ", "slow", "slow_cold", "fast", "fast_hot", "slow_cold_bcs"]
COLOURS = {"typ": "black", "slow": "tab:blue", "slow_cold": "tab:cyan", "fast": "tab:red", "fast_hot": "tab:orange",
           "slow_cold_bcs": "tab:purple"}
SIZE = (7.0, 4.5)  # inches at 100 dpi: 700 x 450 px


def read_table(path):
    """A kvco table (docs/kvco/CORNER.md): corner, vsg list, {code: [f in GHz]}, and its run line."""
    text = open(path).read()
    corner = re.search(r"(?m)^# Tuning plane at (\S+)", text).group(1)
    head = re.search(r"(?m)^\| code \| (.*?) \| 0\.6 V vs", text).group(1)
    vsg = [float(v.split()[0]) for v in head.split("|")]
    rows = {}
    for m in re.finditer(r"(?m)^\| (\d+) \| (.*)$", text):
        cells = [c.strip() for c in m.group(2).split("|")]
        rows[int(m.group(1))] = [float(c) for c in cells[:len(vsg)]]
    run = re.search(r"from the run of (\S+ \S+) UTC .*?, commit (\w+)( with uncommitted)?", text)
    extracted = "the extracted core" in text
    # The table's own calibrated code, found at full precision (two codes can tie at the table's 4 digits).
    cal = int(re.search(r"(?m)^Code nearest 1\.00 GHz at vsg 0\.8 V: (\d+)", text).group(1))
    return {"corner": corner, "vsg": vsg, "f": rows, "date": run.group(1),
            "commit": run.group(2) + (" with uncommitted changes" if run.group(3) else ""),
            "netlist": "extracted core" if extracted else "schematic core", "path": path, "cal": cal}


def source_line(tables):
    nets = sorted({t["netlist"] for t in tables})
    runs = "; ".join(f"{t['corner']} {t['date']}" for t in tables)
    commits = ", ".join(sorted({t["commit"] for t in tables}))
    return f"Source: make kvco tables (docs/kvco/), {', '.join(nets)}, runs {runs} UTC, commit {commits}"


def finish(fig, caption, path):
    fig.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    fig.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def f_vs_code(tables, out):
    fig, ax = plt.subplots(figsize=SIZE)
    fig.subplots_adjust(left=0.10, right=0.97, top=0.92, bottom=0.20)
    for t in tables:
        i8 = t["vsg"].index(0.8)
        codes = sorted(t["f"])
        ax.plot(codes, [t["f"][c][i8] for c in codes], marker=".", color=COLOURS.get(t["corner"]), label=t["corner"])
    for y in (0.96, 1.04):
        ax.axhline(y, color="grey", linestyle="--", linewidth=0.8)
    ax.text(31, 1.045, "0.96 - 1.04 GHz", ha="right", va="bottom", fontsize=8, color="grey")
    ax.set_xlabel("band code")
    ax.set_ylabel("f (GHz)")
    ax.set_xlim(0, 31)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Jinvo: oscillation frequency against band code at vsg 0.8 V", fontsize=10)
    finish(fig, source_line(tables) + "; the 0.8 V column of each table.", os.path.join(out, "f_vs_code.png"))


def kvco(tables, out):
    fig, ax = plt.subplots(figsize=SIZE)
    fig.subplots_adjust(left=0.10, right=0.97, top=0.92, bottom=0.20)
    for t in tables:
        vsg, i8 = t["vsg"], t["vsg"].index(0.8)
        code = t["cal"]
        f = t["f"][code]
        slope = (f[vsg.index(1.0)] - f[vsg.index(0.6)]) / 0.4
        colour = COLOURS.get(t["corner"])
        ax.plot(vsg, f, marker="o", markersize=3, color=colour,
                label=f"{t['corner']}, code {code}: {slope:.2f} GHz/V")
        ax.plot([0.8], [f[i8]], marker="s", markersize=7, markerfacecolor="none", color=colour)
    ax.set_xlabel("vsg (V)")
    ax.set_ylabel("f (GHz)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8, title="corner, calibrated code: kvco over 0.6-1.0 V", title_fontsize=8)
    ax.set_title("Jinvo: tuning at each corner's calibrated code (square: vsg 0.8 V)", fontsize=10)
    finish(fig, source_line(tables) + "; calibrated code: f at 0.8 V nearest 1.00 GHz.",
           os.path.join(out, "kvco.png"))


def phases(folder, out):
    dat = os.path.join(folder, "tb_vco.dat")
    w = wave.read_wrdata(dat)
    t = w["time"]
    mid = (float(np.max(w["v(ph0)"])) + float(np.min(w["v(ph0)"]))) / 2  # rail to rail: VDD/2
    up = wave.crossings(t, w["v(ph0)"], mid, True)
    period = float(np.mean(np.diff(up[-11:])))
    t0 = up[-4]  # two whole periods, ending one period before the record's last ph0 rise
    m = (t >= t0 - 0.1 * period) & (t <= t0 + 2.1 * period)
    fig, ax = plt.subplots(figsize=SIZE)
    fig.subplots_adjust(left=0.10, right=0.97, top=0.92, bottom=0.20)
    step = 1.5  # V between traces
    for k in range(8):
        ax.plot((t[m] - t0) * 1e12, w[f"v(ph{k})"][m] + (7 - k) * step, linewidth=1.0)
        ax.text(-0.1 * period * 1e12, (7 - k) * step + mid, f"ph{k} ", ha="right", va="center", fontsize=8)
    for j in range(3):
        ax.axvline(j * period * 1e12, color="grey", linestyle=":", linewidth=0.8)
    ax.set_yticks([])
    ax.set_xlabel("time (ps) from a rising edge of ph0")
    ax.set_xlim(-0.1 * period * 1e12, 2.1 * period * 1e12)
    # The bench's own figure of the spacing (benches/tb_vco_post.py), where its post log is in the folder.
    post = os.path.join(folder, "post.log")
    err = re.search(r"(?m)^phase_err_deg = (\S+)", open(post).read()) if os.path.exists(post) else None
    spacing = f", spacing error {float(err.group(1)):.2f} deg" if err else ""
    ax.set_title(f"Jinvo: the eight phases over two periods (f = {1e-9 / period:.3f} GHz{spacing})", fontsize=10)
    cells = os.path.join(folder, "cells.spice")
    extracted = os.path.exists(cells) and re.search(r"(?m)^\* ring, extracted by", open(cells).read())
    when = datetime.datetime.fromtimestamp(os.path.getmtime(dat), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    caption = (f"Source: tb_vco at typ, code 16, vsg 0.8 V ({'extracted core' if extracted else 'schematic core'}; "
               f"signoff sim signoff/jinvo.toml tb_vco --corner typ --samples 0: no mismatch), run folder "
               f"{os.path.relpath(folder)}, record of {when} UTC; each phase drawn {step:.1f} V above the next"
               + (", spacing error from tb_vco_post (last 10 periods)." if err else "."))
    finish(fig, caption, os.path.join(out, "phases.png"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="docs/plots")
    ap.add_argument("--tb", help="tb_vco run folder holding tb_vco.dat (typ, code 16, vsg 0.8 V)")
    ap.add_argument("tables", nargs="*", help="kvco tables, docs/kvco/CORNER.md")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    tables = [read_table(p) for p in a.tables]
    tables.sort(key=lambda t: CORNERS.index(t["corner"]) if t["corner"] in CORNERS else len(CORNERS))
    if tables:
        f_vs_code(tables, a.out)
        kvco(tables, a.out)
    if a.tb:
        phases(a.tb, a.out)


if __name__ == "__main__":
    main()
