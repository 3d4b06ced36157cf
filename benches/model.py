"""model -- the real-number model's fit, its check against the transistors and its band search, at one
corner (signoff command bench; Jinvo - architecture, "Model").

1. Three ngspice processes side by side step 27 short kicked runs of the oscillator (benches/kicked.py at a
   10 ps step, with the core as signoff supplies it, extracted once drawn): 17 for the fit -- codes 0, 8, 16, 24, 31 at vsg 0.8 V;
   codes 0 and 31 at 0.6 and 1.0 V; code 16 at 0.6, 0.7, 0.9 and 1.0 V; code 16 at vdd +-5% and at
   temperature +-20 C -- and 10 for the check: codes 4 and 28 at vsg 0.6, 0.7, 0.8, 0.9 and 1.0 V, which
   the fit never sees. Each run starts from its own reset, so how the points are split over the processes
   (about equal simulated time in each) moves no figure.
2. The fit of model/vco_model.sv's equation,
       T = (t0 + t1*(1 + r*code)*h(vsg)) * (1 + kv*(vdd - vdd_c)) * (1 + kt*(temp - temp_c)),
       h(vsg) = 1 + h1*x + h2*x^2 + h3*x^3,  x = vsg - 0.8 V,
   least squares on the relative period error over the 13 points at the corner's vdd and temperature (for
   each r, t0, t1 and t1*h1 .. t1*h3 are linear; r by a golden-section search), then kv and kt from the
   supply and temperature pairs at code 16. Written to model_coeffs.txt in the run folder (make model
   copies it to tests/cases/).
3. The model itself (model/vco_model.sv in Icarus, benches/model_tb.sv) gives f at all 27 points: the
   check prints vsg_err_pct, the worst |f_model/f_transistors - 1| at codes 4 and 28 (row model_vsg), and
   fit_err_pct, the same over the 17 fitted points.
4. band_search (rtl/band_search.sv) runs in Icarus around the fitted model (benches/cal_tb.sv) from en
   rising to done at vsg 0.8 V and the corner's supply and temperature, and the bench prints
   missed_codes: how many codes the picked one lies from the model's code nearest 1.00 GHz (row search).

Exits non-zero when a simulation fails or gives no value.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kicked  # noqa: E402

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
CORNER = os.environ.get("SIGNOFF_CORNER", "?")
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])

VSG_SWEEP = [0.6, 0.7, 0.8, 0.9, 1.0]
# Time step: 10 ps, twice the band's. It moved f by -0.10 to -0.17% against 5 ps at codes 0, 16 and 31
# (typical, extracted core; scratch runs, docs/failures.md F22), alike at every point, so the fit and the
# check see the same offset, and it runs in about 0.6 of the time: the model bench and its planted
# fault rerun at every corner in CI (design review RV-6).
STEP = "10p"
FIT = ([dict(code=c, vsg=0.8) for c in (0, 8, 16, 24, 31)]
       + [dict(code=c, vsg=v) for c in (0, 31) for v in (0.6, 1.0)]
       + [dict(code=16, vsg=v) for v in (0.6, 0.7, 0.9, 1.0)]
       + [dict(code=16, vsg=0.8, vdd=round(VDD * 1.05, 4)), dict(code=16, vsg=0.8, vdd=round(VDD * 0.95, 4))]
       + [dict(code=16, vsg=0.8, temp=TEMP + 20), dict(code=16, vsg=0.8, temp=TEMP - 20)])
CHECK = [dict(code=c, vsg=v) for c in (4, 28) for v in VSG_SWEEP]
POINTS = FIT + CHECK
# Three ngspice processes: the bench and its planted fault (bank_bit2_half) run at every corner, and
# signoff gives each planted fault two of the eight cores, so the fault's five model runs go in three
# waves; split, each wave takes about a third as long (docs/failures.md F31). Each run resets the circuit,
# so a point gives the same f in any process.
PROCESSES = 3


def nominal(p):
    return p.get("vdd", VDD) == VDD and p.get("temp", TEMP) == TEMP


def fit_core(pts, periods):
    """t0, t1, r, h1, h2, h3 from the nominal points: least squares on the relative period error."""
    code = np.array([p["code"] for p in pts], float)
    x = np.array([p["vsg"] - 0.8 for p in pts])
    t = np.array(periods)

    def solve(r):
        g = 1.0 + r * code
        a = np.column_stack([np.ones_like(t), g, g * x, g * x ** 2, g * x ** 3]) / t[:, None]
        coef, *_ = np.linalg.lstsq(a, np.ones_like(t), rcond=None)
        err = a @ coef - 1.0
        return float(err @ err), coef

    lo, hi = 0.0, 0.2                    # r: 0 to 20% of the code-0 tuned part a code
    phi = (math.sqrt(5) - 1) / 2
    c, d = hi - phi * (hi - lo), lo + phi * (hi - lo)
    for _ in range(80):
        if solve(c)[0] < solve(d)[0]:
            hi = d
        else:
            lo = c
        c, d = hi - phi * (hi - lo), lo + phi * (hi - lo)
    r = (lo + hi) / 2
    _, (t0, t1, t1h1, t1h2, t1h3) = solve(r)
    return dict(t0_ps=t0, t1_ps=t1, r=r, h1=t1h1 / t1, h2=t1h2 / t1, h3=t1h3 / t1)


def split(n):
    """POINTS' indices in n lists of about equal simulated time: longest runs first, each to the least loaded
    list; each list then in POINTS' order."""
    load = [0.0] * n
    out = [[] for _ in range(n)]
    for i in sorted(range(len(POINTS)), key=lambda i: -kicked.run_length(POINTS[i]["code"], POINTS[i]["vsg"])):
        k = load.index(min(load))
        out[k].append(i)
        load[k] += kicked.run_length(POINTS[i]["code"], POINTS[i]["vsg"])
    return [sorted(o) for o in out]


def transistors():
    """[(f_ghz, n_settled, pp)] at every point, in POINTS' order, from PROCESSES ngspice processes."""
    groups = split(PROCESSES)

    def one(k):
        return kicked.sweep(RUN, f"model_points_{k}", f"model points at {CORNER}: {len(groups[k])} of the 17 for "
                            "the fit and the 10 for the check", [POINTS[i] for i in groups[k]], VDD, TEMP, step=STEP)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        got = list(pool.map(one, range(PROCESSES)))
    meas = [None] * len(POINTS)
    for group, res in zip(groups, got):
        for i, m in zip(group, res):
            meas[i] = m
    return meas


def icarus(name, sources, plusargs):
    exe = os.path.join(RUN, name + ".vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-o", exe] + [os.path.join(ROOT, s) for s in sources],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        print(f"{name}: Icarus compile failed:\n{comp.stdout}{comp.stderr}")
        sys.exit(1)
    done = subprocess.run(["vvp", "-n", exe] + plusargs, cwd=RUN, capture_output=True, text=True)
    open(os.path.join(RUN, name + ".log"), "w").write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        print(f"{name}: Icarus run failed; see {name}.log\n{(done.stdout + done.stderr)[-600:]}")
        sys.exit(1)
    return done.stdout


# 1. the transistors
meas = transistors()
f_tr = [m[0] for m in meas]
for i, (p, m) in enumerate(zip(POINTS, meas)):
    print(f"# point {i:2d}: code {p['code']:2d} vsg {p['vsg']:.1f} vdd {p.get('vdd', VDD):.4g} "
          f"temp {p.get('temp', TEMP):g}: f {m[0]:.5f} GHz, {m[1]} settled cycles")
    print(f"f_point{i:02d}_ghz = {m[0]:.5f}")

# 2. the fit
nom = [i for i, p in enumerate(FIT) if nominal(p)]
co = fit_core([FIT[i] for i in nom], [1000.0 / f_tr[i] for i in nom])
i16 = FIT.index(dict(code=16, vsg=0.8))
t16 = 1000.0 / f_tr[i16]
iv = [i for i, p in enumerate(FIT) if "vdd" in p]
it = [i for i, p in enumerate(FIT) if "temp" in p]
co["kv"] = (1000.0 / f_tr[iv[0]] - 1000.0 / f_tr[iv[1]]) / (t16 * (FIT[iv[0]]["vdd"] - FIT[iv[1]]["vdd"]))
co["kt"] = (1000.0 / f_tr[it[0]] - 1000.0 / f_tr[it[1]]) / (t16 * (FIT[it[0]]["temp"] - FIT[it[1]]["temp"]))
co["vdd_c"] = VDD
co["temp_c"] = TEMP
names = ["t0_ps", "t1_ps", "r", "h1", "h2", "h3", "kv", "kt", "vdd_c", "temp_c"]
with open(os.path.join(RUN, "model_coeffs.txt"), "w") as f:
    f.write(f"# vco_model coefficients at corner {CORNER} (vdd {VDD} V, {TEMP:g} C), fitted by benches/model.py\n"
            "# to 17 kicked runs of the oscillator (the core as signoff supplied it: see cells.spice in the run).\n")
    for n in names:
        f.write(f"{n} = {co[n]:.8g}\n")
for n in names:
    print(f"{n} = {co[n]:.6g}")

# 3. the model in Icarus at every point
pts_path = os.path.join(RUN, "model_points.txt")
with open(pts_path, "w") as f:
    f.write("# code vsg vdd temp, one point a line\n")
    for p in POINTS:
        f.write(f"{p['code']} {p['vsg']} {p.get('vdd', VDD)} {p.get('temp', TEMP)}\n")
out = icarus("model_tb", ["model/vco_model.sv", "benches/model_tb.sv"],
             [f"+coeffs={os.path.join(RUN, 'model_coeffs.txt')}", f"+points={pts_path}"])
f_mo = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"(?m)^point (\d+) f_ghz = (\S+)$", out)}
if sorted(f_mo) != list(range(len(POINTS))):
    print(f"model_tb gave {len(f_mo)} of {len(POINTS)} points; see model_tb.log")
    sys.exit(1)
err = [100.0 * (f_mo[i] / f_tr[i] - 1.0) for i in range(len(POINTS))]
for i, p in enumerate(POINTS):
    if i >= len(FIT):
        print(f"# check code {p['code']:2d} vsg {p['vsg']:.1f}: transistors {f_tr[i]:.5f} GHz, "
              f"model {f_mo[i]:.5f} GHz, {err[i]:+.2f}%")
print(f"fit_err_pct = {max(abs(e) for e in err[:len(FIT)]):.3f}")
for c in (4, 28):
    idx = [i for i, p in enumerate(POINTS) if i >= len(FIT) and p["code"] == c]
    print(f"vsg_err_code{c:02d}_pct = {max(abs(err[i]) for i in idx):.3f}")
print(f"vsg_err_pct = {max(abs(e) for e in err[len(FIT):]):.3f}")

# 4. band_search around the model
out = icarus("cal_tb", ["model/vco_model.sv", "rtl/band_search.sv", "benches/cal_tb.sv"],
             [f"+coeffs={os.path.join(RUN, 'model_coeffs.txt')}", "+vsg=0.8", f"+vdd={VDD}", f"+temp={TEMP}"])
vals = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
need = ["cal_code", "cal_freq_ghz", "code_1ghz", "missed_codes", "done_us"]
if any(n not in vals for n in need):
    print(f"cal_tb printed no {[n for n in need if n not in vals]}; see cal_tb.log")
    sys.exit(1)
print(f"cal_code = {vals['cal_code']}")
print(f"cal_freq_model_ghz = {vals['cal_freq_ghz']}")
print(f"code_1ghz_model = {vals['code_1ghz']}")
print(f"done_us = {vals['done_us']}")
print(f"missed_codes = {vals['missed_codes']}")
