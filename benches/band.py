"""band -- the band sweep and the start-up search, at one corner (signoff command bench).

1. Two ngspice processes step the 32 band codes at vsg 0.8 V (benches/kicked.py: alterparam, each run
   kicked from an initial condition on n1/p1 with en high), the oscillator with its loads
   (benches/core_bench.inc); every frequency comes from c4's settled oscillation (at least 10 settled
   cycles, design review DR-10).
2. band_search (rtl/band_search.sv) runs in Icarus on the measured table (benches/band_pick_tb.sv) and
   picks a code.
3. vsg 0.6 V and 1.0 V at the picked code, each the whole macro (benches/macro_bench.inc: bias, ring,
   buffers, prescaler, 50 fF on every phase) from the DC point with en rising: the tuning range, and
   whether the macro still works at the ends of it (issue "phases and div8 stop at the top of the tuning
   range": the phases and the prescaler, not the ring alone).

Prints: cal_code, cal_freq_ghz, max_step_pct, f_min_ghz, f_max_ghz, span (f_max/f_min), code_1ghz (the
table's code nearest 1.00 GHz), tune_down_pct, tune_up_pct, and the settled-cycle count of each run; for
each tuning run (0.6 V first, then 1.0 V) tune_div_ratio (ph0's frequency over div8's, as tb_vco's
div_ratio) and tune_phase_gap_pct (the worst phase's distance from the rails over the ring's last 10
settled cycles, in percent of VDD; full swing is at most 10), each also under its own name
(tune_down_div_ratio, tune_up_div_ratio, tune_down_phase_gap_pct, tune_up_phase_gap_pct). A figure
that a run cannot give is not printed and its reason is, and the script then exits non-zero once it has
printed the rest, so that no row passes on a missing figure.
Exits non-zero when a simulation or the search fails.
"""
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kicked  # noqa: E402
import wave  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
CODES = range(32)
MISSING = []          # figures that a run could not give: printed as such, and the script exits 1 at the end


def sweep():
    """f(code) at vsg 0.8 V: four ngspice processes of 8 codes each (every fourth code, so all take
    about as long), run side by side; each code's run starts from its own initial condition, so the
    split changes no figure."""
    halves = {f"band_sweep_{k}": list(CODES)[k::4] for k in range(4)}

    def one(name):
        codes = halves[name]
        return kicked.sweep(RUN, name, f"band sweep: codes {codes[0]}..{codes[-1]} at vsg 0.8 V, kicked",
                            [dict(code=c, vsg=0.8) for c in codes], VDD, TEMP)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(halves)) as pool:
        got = dict(zip(halves, pool.map(one, halves)))
    table = {}
    for name, codes in halves.items():
        for c, m in zip(codes, got[name]):
            table[c] = m
    return table


def pick(table):
    path = os.path.join(RUN, "band_table.txt")
    with open(path, "w") as f:
        f.write(f"# band sweep at {os.environ.get('SIGNOFF_CORNER')}, vsg 0.8 V: f in GHz, code 0 first\n")
        for c in CODES:
            f.write(f"{table[c][0]:.6f}\n")
    exe = os.path.join(RUN, "band_pick.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "rtl/band_search.sv"),
                    os.path.join(ROOT, "benches/band_pick_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", exe, f"+table={path}"], capture_output=True, text=True)
    open(os.path.join(RUN, "band_pick.log"), "w").write(done.stdout + done.stderr)
    m = re.search(r"(?m)^code = (\d+)", done.stdout)
    if done.returncode != 0 or not m:
        print("band_search in Icarus gave no code; see band_pick.log")
        sys.exit(1)
    return int(m.group(1))


def tuning(code):
    """The whole macro at the picked code, vsg 0.6 V and 1.0 V, each from the DC point with en rising (two
    ngspice processes side by side): frequency and settled cycles of c4, and the phases' and div8's
    records. The run lasts as tb_vco's (20 ns after en and 16 periods of a deliberately low bound), so
    that div8 gives whole periods after the ring has settled."""
    decks = {}
    for vsg in (0.6, 1.0):
        name = f"tune_{vsg:.1f}".replace(".", "p")
        phases = " ".join(f"v(ph{k})" for k in range(8))
        decks[vsg] = (name, "\n".join([
            f"* tuning run at code {code}, vsg {vsg} V: the whole macro from the DC point",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".param vdd={VDD}",
            f".include {ROOT}/benches/macro_bench.inc",
            ".option method=gear reltol=1e-4",
            f".param code={code} vsg={vsg}",
            f".param tstop={2.1e-9 + 20e-9 + 16 / kicked.f_bound(code, vsg):.4g}",
            ".csparam tstop={tstop}",
            "ven enx 0 pwl 0 0 2n 0 2.1n {vdd}",
            "xen1 enb enx vdd 0 sg13g2_inv_1",
            "xen2 en enb vdd 0 sg13g2_inv_1",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"save v(xvco.p4) v(xvco.n4) v(en) v(div8) {phases}",
            f"tran {kicked.STEP} $&tstop",
            "let d4 = v(xvco.p4) - v(xvco.n4)",
            f"wrdata {name}.dat d4 v(en) v(div8) {phases}",
            ".endc", ".end"]) + "\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda d: kicked.ngspice(RUN, *d), decks.values()))
    out = {}
    for vsg, (name, _) in decks.items():
        w = wave.read_wrdata(os.path.join(RUN, f"{name}.dat"))
        t = w["time"]
        t_en = wave.crossings(t, w["v(en)"], VDD / 2, True)[0]
        try:
            s = wave.settle(t, w["d4"], t_en)
        except wave.NoValue as e:
            print(f"vsg {vsg} V at code {code}: no frequency ({e})")
            sys.exit(1)
        got = {"f": 1e-9 / s["period"], "settled": s["n_settled"]}
        try:
            got["div_ratio"] = wave.div_ratio(t, w["v(div8)"], w["v(ph0)"], VDD / 2)
        except wave.NoValue as e:
            print(f"tune_div_ratio at vsg {vsg} V: no value ({e})")
            MISSING.append(f"tune_div_ratio at vsg {vsg} V")
        got["phase_gap_pct"] = wave.phase_gap_pct(t, [w[f"v(ph{k})"] for k in range(8)], VDD,
                                                  s["last_start"], s["end"])
        out[vsg] = got
    return out


table = sweep()
for c in CODES:
    print(f"f_code{c:02d}_ghz = {table[c][0]:.5f}")
    print(f"settled_code{c:02d} = {table[c][1]}")
f = [table[c][0] for c in CODES]
fig = wave.band_figures(f)
code = pick(table)
print(f"cal_code = {code}")
print(wave.fmt("cal_freq_ghz", f[code]))
print(wave.fmt("max_step_pct", fig["max_step_pct"]))
print(f"max_step_at_code = {fig['max_step_at_code']}")
print(wave.fmt("f_min_ghz", fig["f_min_ghz"]))
print(wave.fmt("f_max_ghz", fig["f_max_ghz"]))
print(wave.fmt("span", fig["span"]))
print(f"code_1ghz = {fig['code_1ghz']}")
tune = tuning(code)
for vsg, tag in ((0.6, "vsg0p6"), (1.0, "vsg1p0")):
    print(f"f_{tag}_ghz = {tune[vsg]['f']:.5f}")
    print(f"settled_{tag} = {tune[vsg]['settled']}")
down, up = wave.tuning_pct(f[code], tune[0.6]["f"], tune[1.0]["f"])
print(wave.fmt("tune_down_pct", down))
print(wave.fmt("tune_up_pct", up))
for vsg, end in ((0.6, "down"), (1.0, "up")):
    for what in ("div_ratio", "phase_gap_pct"):
        if what in tune[vsg]:
            print(wave.fmt(f"tune_{what}", tune[vsg][what]))
            print(wave.fmt(f"tune_{end}_{what}", tune[vsg][what]))
if MISSING:
    print("no value for: " + ", ".join(MISSING))
    sys.exit(1)
