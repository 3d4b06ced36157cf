"""kicked -- short kicked runs of the oscillator (benches/core_bench.inc), shared by the benches that step
many points in one ngspice process (band, model, kvco).

Each point is one transient: en held high, the ring kicked from an initial condition on n1/p1, long
enough for at least 10 settled cycles of c4's differential output after the kick (design review DR-10);
the points are stepped with alterparam and reset in one process. A point is a dict with code and vsg,
and optionally vdd and temp (the corner's own when left out).
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

ROOT = os.getcwd()

# A deliberately low bound on the frequency of a point, for run lengths: tb_vco's bound, 1.0 GHz at code 0
# falling 3.5% a code and by a fifth below vsg 0.7 V, times a factor for the corner's process. The model
# bench's 27 points on the extracted core ran at least 0.99 times the bound at slow and 1.14 times at
# typical (both least at code 4, vsg 0.7 V), so tt takes 1.1 and ff 1.3 (ff was not measured before it was
# set). Each run lasts T_KICK plus N_CYCLES periods of the bound, and a run with fewer than 10 settled
# cycles after the kick gives no value (design review DR-10). Least settled cycles seen in the CI run of
# ea9f5e8 (model and band benches) and the make kvco tables: 13 at slow and slow_cold, 14 at typ, 15 at
# fast and fast_hot.
T_KICK = 3e-9
N_CYCLES = 13
PROCESS_SPEED = {"ss": 1.0, "tt": 1.1, "ff": 1.3}
# Time step: 5 ps moved f by 0.07% against 2 ps at codes 0, 16 and 31 (typical), far below the 1.8-4%
# band steps, and runs 2.4 times faster (docs/failures.md).
STEP = "5p"


def f_bound(code, vsg):
    """Lower bound of the frequency in Hz at a point, at the corner's process (SIGNOFF_PROCESS)."""
    speed = PROCESS_SPEED.get(os.environ.get("SIGNOFF_PROCESS", "ss"), 1.0)
    return speed * 1.0e9 / (1 + 0.035 * code) * (0.8 if vsg < 0.7 else 1.0)


def run_length(code, vsg):
    return T_KICK + N_CYCLES / f_bound(code, vsg)


def header(title, vdd):
    """A deck's first lines: the corner's models and cells (from signoff), the oscillator with its loads."""
    return "\n".join([f"* {title}",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".param vdd={vdd}",
                      f".include {ROOT}/benches/core_bench.inc",
                      ".option method=gear reltol=1e-4"])


def deck(title, points, vdd, temp, prefix, step=STEP):
    """One ngspice deck that steps the points at the given time step; point i writes PREFIX_i.dat (time
    and d4)."""
    lines = [header(title, vdd),
             f".param code={points[0]['code']} vsg={points[0]['vsg']}",
             "* en held high through two kit inverters; the ring is kicked by an initial condition on n1/p1.",
             "ven enx 0 {vdd}",
             "xen1 enb enx vdd 0 sg13g2_inv_1",
             "xen2 en enb vdd 0 sg13g2_inv_1",
             ".ic v(xvco.p1)={vdd-0.05} v(xvco.n1)={vdd-0.45}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save v(xvco.p4) v(xvco.n4)"]
    for i, p in enumerate(points):
        lines += [f"alterparam code={p['code']}",
                  f"alterparam vsg={p['vsg']}",
                  f"alterparam vdd={p.get('vdd', vdd)}",
                  "reset",
                  f"option temp={p.get('temp', temp)}",
                  f"tran {step} {run_length(p['code'], p['vsg']):.4g}",
                  "let d4 = v(xvco.p4) - v(xvco.n4)",
                  f"wrdata {prefix}_{i:02d}.dat d4",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(run, name, text):
    """Runs one deck in the run folder; exits non-zero on any ngspice error."""
    path = os.path.join(run, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(run, name + ".log")
    with open(log, "w") as f:
        done = subprocess.run(["ngspice", "-b", path], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    bad = re.findall(r"(?im)^.*(error|timestep too small|singular matrix).*$", text)
    if done.returncode != 0 or bad:
        print(f"ngspice failed in {name}: {bad[:2] if bad else 'exit ' + str(done.returncode)}; see {log}", flush=True)
        sys.exit(1)
    return text


def frequency(run, prefix, i, what):
    """f in GHz, settled cycles and peak-to-peak of point i; exits non-zero when the run gives no value."""
    w = wave.read_wrdata(os.path.join(run, f"{prefix}_{i:02d}.dat"))
    try:
        s = wave.settle(w["time"], w["d4"], 0.0)
    except wave.NoValue as e:
        print(f"{what}: no frequency ({e})", flush=True)
        sys.exit(1)
    return 1e-9 / s["period"], s["n_settled"], s["pp"]


def sweep(run, name, title, points, vdd, temp, step=STEP):
    """Steps the points in one ngspice process; returns [(f_ghz, n_settled, pp)] in order."""
    ngspice(run, name, deck(title, points, vdd, temp, name, step))
    return [frequency(run, name, i, f"{name} point {i} ({p})") for i, p in enumerate(points)]
