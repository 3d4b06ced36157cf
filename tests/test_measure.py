#!/usr/bin/env python3
"""test_measure.py -- design review RV-2: the measurement code on synthetic signals with known answers.

Covers benches/wave.py (crossings, cycles, settle, phase_error_deg, phases_valid, path_delays,
mean_between, least_swing, read_wrdata, fmt, and band_figures and tuning_pct, the figures of
benches/band.py), benches/tb_vco_post.py run as a script on synthetic tb_vco.dat records (with the records
of design review RV-10, RV-11 and RV-15, which fail no run), benches/tb_summary.py on a synthetic log and
run folder (RV-19: the netlist named from cells.spice), and benches/band.py run as a script with stand-ins for ngspice, iverilog and
vvp that write synthetic records and a fixed pick (no simulator runs here). Records are written as
ngspice's wrdata writes them with wr_singlescale and wr_vecnames: a header line of names, then columns.
Every input is made at run time under build/ht/. One process, one core.

Run from anywhere; prints a PASS or FAIL line a check and closes with "N passed, N failed" (exit 1 if any
failed). A known miss (a fault reported to the lead and not yet decided) prints MISS when it fails and is
counted apart, so make test stays green; it prints PASS once the fault is gone.
"""
import json
import os
import shutil
import subprocess
import sys
import warnings

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HT = os.path.join(ROOT, "build", "ht")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import wave  # noqa: E402

VDD = 1.2
counts = {"pass": 0, "fail": 0, "miss": 0}


def check(name, ok, detail="", miss=False):
    """One check. miss: a known miss, reported to the lead and left in; when it fails it prints MISS and
    counts apart, so it does not fail make test."""
    kind = "pass" if ok else "miss" if miss else "fail"
    counts[kind] += 1
    print(f"{kind.upper()} {name}: {detail}", flush=True)


def near(a, b, tol):
    return a is not None and abs(a - b) <= tol


def attempt(fn, *args):
    """(reason, None) when fn gives no value (wave.NoValue), else (None, its value)."""
    try:
        return None, fn(*args)
    except wave.NoValue as e:
        return str(e), None


def fails_to_read(path):
    """The reason read_wrdata refused path, or None when it returned columns."""
    try:
        wave.read_wrdata(path)
    except Exception as e:  # any refusal fails the script that reads the record
        return f"{type(e).__name__}: {str(e)[:70]}"
    return None


# ---------------------------------------------------------------------------------------------------------
# Synthetic signals

def grid(t_end, dt=2e-12):
    return dt * np.arange(int(round(t_end / dt)) + 1)


def ring(t, t0, cyc, ramp=0, before=0.0, after=0.0):
    """A differential ring output: sine cycles from t0, cycle j of period cyc[j][0] and peak-to-peak
    cyc[j][1], each starting at a rising zero crossing (so changes between cycles stay continuous); the
    amplitude ramps linearly from 0 over the first `ramp` cycles. `before` is held before t0, and after the
    last cycle the signal is `after` (a float, or "latch": it rises to 0.3 V and stays, a latched ring).
    Returns (signal, edges): edges[j] is where cycle j starts; edges[-1] where the last one ends."""
    per = np.array([c[0] for c in cyc])
    pp = np.array([c[1] for c in cyc])
    edges = t0 + np.concatenate(([0.0], np.cumsum(per)))
    d = np.full_like(t, float(before))
    j = np.searchsorted(edges, t, side="right") - 1
    on = (j >= 0) & (j < len(cyc))
    jj = j[on]
    x = pp[jj] / 2 * np.sin(2 * np.pi * (t[on] - edges[jj]) / per[jj])
    if ramp:
        x *= np.minimum(1.0, (t[on] - t0) / (edges[ramp] - t0))
    d[on] = x
    tail = j >= len(cyc)
    if isinstance(after, str):
        d[tail] = 0.3 * (1 - np.exp(-(t[tail] - edges[-1]) / 50e-12))
    else:
        d[tail] = after
    return d, edges


def square(t, rises, half, tau=15e-12):
    """Rail-to-rail logic signal (0 to VDD): through VDD/2 rising at each time of rises and falling half
    later, with tanh edges of time constant tau."""
    s = np.full_like(t, -1.0)
    for r in rises:
        s += np.tanh((t - r) / tau) - np.tanh((t - r - half) / tau)
    return VDD / 2 * (1 + s)


def field(line, i, text=None):
    """line with its field i replaced by text (removed when text is None), in wrdata's layout."""
    f = line.split()
    if text is None:
        del f[i]
    else:
        f[i] = text
    return "".join(f"{x:>15} " for x in f) + "\n"


def write_wrdata(path, cols):
    """cols: list of (name, array), time first; written as ngspice's wrdata writes them."""
    data = np.column_stack([c[1] for c in cols])
    with open(path, "w") as f:
        f.write("".join(f" {c[0]:<15}" for c in cols) + "\n")
        np.savetxt(f, data, fmt="% .8e", delimiter=" ", newline=" \n")


# ---------------------------------------------------------------------------------------------------------
# wave.crossings and wave.cycles

def test_crossings():
    P, ph = 1e-9, 0.1e-9
    t = grid(20e-9, 7e-12)
    x = 0.6 + 0.5 * np.sin(2 * np.pi * (t - ph) / P)
    up = wave.crossings(t, x, 0.6, True)
    want = ph + P * np.arange(20)
    check("crossings rising at the level", up.size == 20 and np.max(np.abs(up - want)) < 0.05e-12,
          f"{up.size} edges, worst {np.max(np.abs(up - want[:up.size])) * 1e12:.4f} ps off")
    dn = wave.crossings(t, x, 0.6, False)
    want = ph + P / 2 + P * np.arange(dn.size)
    check("crossings falling at the level", dn.size == 20 and np.max(np.abs(dn - want)) < 0.05e-12,
          f"{dn.size} edges, first {dn[0] * 1e9:.4f} ns (0.6000 ns)")
    # level 0.85 V: sin = 0.5, 30 degrees after each rising zero
    up = wave.crossings(t, x, 0.85, True)
    want = ph + P / 12 + P * np.arange(20)
    check("crossings at another level", up.size == 20 and np.max(np.abs(up - want)) < 0.5e-12,
          f"first {up[0] * 1e9:.5f} ns ({want[0] * 1e9:.5f} ns)")
    flat = wave.crossings(t, np.full_like(t, 0.6), 0.6, True)
    on = np.array([-1.0, 0.0, 1.0, 1.0])
    once = wave.crossings(np.arange(4.0), on, 0.0, True)
    check("crossings: none on a flat signal, one where a sample sits on the level",
          flat.size == 0 and once.size == 1 and once[0] == 1.0, f"{flat.size} and {list(once)}")


def test_cycles():
    t = grid(60e-9)
    d, e = ring(t, -0.25e-9, [(1e-9, 0.8)] * 20 + [(2e-9, 0.8)] * 20)
    c = wave.cycles(t, d)
    per = np.array([x[1] for x in c])
    ok = len(c) == 39 and np.all(np.abs(per[:19] - 1e-9) < 0.01e-12) and np.all(np.abs(per[19:] - 2e-9) < 0.01e-12)
    check("cycles: a period that doubles half-way", ok and near(c[19][0], e[20], 0.01e-12),
          f"{len(c)} cycles, {per[18] * 1e9:.4f} ns then {per[19] * 1e9:.4f} ns from {c[19][0] * 1e9:.3f} ns")
    d, e = ring(t, -0.25e-9, [(1e-9, 1.2)] * 20 + [(1e-9, 0.6)] * 40)
    c = wave.cycles(t, d)
    pp = np.array([x[2] for x in c])
    check("cycles: a swing that halves half-way",
          np.all(np.abs(pp[:19] - 1.2) < 1e-4) and np.all(np.abs(pp[19:] - 0.6) < 1e-4),
          f"{pp[18] * 1e3:.1f} mV then {pp[19] * 1e3:.1f} mV")
    d, e = ring(t, -0.25e-9, [(1e-9, 0.8)] * 60)
    c = wave.cycles(t, d + 0.1)
    pp = np.array([x[2] for x in c])
    check("cycles: an output 100 mV off zero keeps its peak-to-peak", np.all(np.abs(pp - 0.8) < 1e-4),
          f"{pp.min() * 1e3:.1f}-{pp.max() * 1e3:.1f} mV (800)")


# ---------------------------------------------------------------------------------------------------------
# wave.settle

def test_settle_steady():
    t = grid(40e-9)
    d, e = ring(t, -0.25e-9, [(1.25e-9, 0.8)] * 40)
    _, s = attempt(wave.settle, t, d, 0.0)
    n = sum(1 for k in range(1, len(e) - 1) if e[k + 1] <= t[-1])
    ok = s is not None and near(s["start"], e[1], 1e-12) and near(s["period"], 1.25e-9, 1e-15) \
        and near(s["pp"], 0.8, 1e-4) and s["n_settled"] == n
    check("settle: a steady ring is settled from its first whole cycle", ok,
          f"start {s['start'] * 1e9:.4f} ns ({e[1] * 1e9:.4f}), {s['n_settled']} cycles ({n})" if s else "no value")


def test_settle_factor_two():
    t = grid(58e-9)
    for name, cyc in (("period doubles", [(1e-9, 0.8)] * 20 + [(2e-9, 0.8)] * 20),
                      ("period halves", [(2e-9, 0.8)] * 10 + [(1e-9, 0.8)] * 40),
                      ("swing halves", [(1e-9, 1.2)] * 20 + [(1e-9, 0.6)] * 40),
                      ("swing doubles", [(1e-9, 0.6)] * 20 + [(1e-9, 1.2)] * 40)):
        d, e = ring(t, -0.25e-9, cyc)
        change = e[20] if name != "period halves" else e[10]
        why, s = attempt(wave.settle, t, d, 0.0)
        check(f"settle: {name} half-way, settled from the change", s is not None and near(s["start"], change, 1e-12),
              f"start {s['start'] * 1e9:.4f} ns, change at {change * 1e9:.4f} ns" if s else f"no value ({why})")


def test_settle_tolerances():
    t = grid(50e-9)
    for name, new, moved in (("period +3%", (1.03e-9, 0.8), True), ("period +1%", (1.01e-9, 0.8), False),
                             ("swing -15%", (1e-9, 0.68), True), ("swing -5%", (1e-9, 0.76), False)):
        d, e = ring(t, -0.25e-9, [(1e-9, 0.8)] * 20 + [new] * 40)
        want = e[20] if moved else e[1]
        why, s = attempt(wave.settle, t, d, 0.0)
        check(f"settle: a step of {name} {'restarts' if moved else 'keeps'} the settled run (+-2% period, +-10% swing)",
              s is not None and near(s["start"], want, 1e-12),
              f"start {s['start'] * 1e9:.4f} ns ({want * 1e9:.4f})" if s else f"no value ({why})")


def test_settle_ten_cycles():
    for n, gives in ((10, True), (9, False)):
        cyc = [(1e-9, 0.8)] * 20 + [(2e-9, 0.8)] * (n + 1)
        d_end = -0.25e-9 + 20e-9 + (n + 0.5) * 2e-9      # mid-way through the (n+1)th slow cycle
        t = grid(d_end)
        d, e = ring(t, -0.25e-9, cyc)
        why, s = attempt(wave.settle, t, d, 0.0)
        ok = (s is not None and s["n_settled"] == n) if gives else (why is not None)
        check(f"settle: {n} settled cycles after a change {'give a value' if gives else 'give no value'}", ok,
              f"{s['n_settled']} settled cycles" if s else f"no value ({why})")


def test_settle_swing_floor():
    t = grid(30e-9)
    for pp, gives in ((0.310, True), (0.290, False)):
        d, _ = ring(t, -0.25e-9, [(1e-9, pp)] * 30)
        why, s = attempt(wave.settle, t, d, 0.0)
        check(f"settle: a ring of {pp * 1e3:.0f} mV {'gives a value' if gives else 'gives no value (300 mV floor)'}",
              (s is not None) if gives else (why is not None), f"pp {s['pp'] * 1e3:.1f} mV" if s else f"no value ({why})")


def test_settle_dead():
    t = grid(40e-9)
    cases = [("a flat record", np.zeros_like(t)),
             ("c4 held at full differential (DR-4)", np.full_like(t, 0.35)),
             ("a 50 mV ring", ring(t, -0.25e-9, [(1e-9, 0.05)] * 41)[0]),
             ("a ring that stops dead after 20 cycles", ring(t, -0.25e-9, [(1e-9, 0.8)] * 20)[0]),
             ("a ring that latches after 20 cycles", ring(t, -0.25e-9, [(1e-9, 0.8)] * 20, after="latch")[0])]
    for name, d in cases:
        why, s = attempt(wave.settle, t, d, 0.0)
        check(f"settle: {name} gives no value", why is not None,
              f"no value ({why})" if why else f"gave start {s['start'] * 1e9:.3f} ns, f {1e-9 / s['period']:.3f} GHz")


def test_settle_start():
    # A ring that starts at t_on and ramps over 10 periods, then holds: cycle j's peak-to-peak is about
    # pp (2j + 1)/20 while ramping, so cycle 8 is 15% short, cycle 9 5% short: settled from cycle 9.
    P, t_on = 1e-9, 3.1e-9
    t = grid(45e-9)
    d, e = ring(t, t_on, [(P, 0.8)] * 45, ramp=10)
    why, s = attempt(wave.settle, t, d, 0.0)
    check("settle: a ring that ramps over 10 periods then holds is settled from its 10th cycle",
          s is not None and near(s["start"], t_on + 9 * P, 1e-12),
          f"start {s['start'] * 1e9:.4f} ns ({(t_on + 9 * P) * 1e9:.4f})" if s else f"no value ({why})")
    # held off (c4 at full differential while en is low), then started at 5 ns
    t_on = 5.0e-9
    d, e = ring(t, t_on, [(P, 0.8)] * 45, ramp=10, before=0.35)
    why, s = attempt(wave.settle, t, d, 4.5e-9)
    check("settle: a ring held off, then started at 5 ns, is settled from 14 ns",
          s is not None and near(s["start"], t_on + 9 * P, 1e-12),
          f"start {s['start'] * 1e9:.4f} ns ({(t_on + 9 * P) * 1e9:.4f})" if s else f"no value ({why})")
    why, s = attempt(wave.settle, t, d, 20.2e-9)
    check("settle: only cycles after t_from count", s is not None and near(s["start"], 21e-9, 1e-12),
          f"start {s['start'] * 1e9:.4f} ns (21.0000)" if s else f"no value ({why})")
    # held off, then started too late: 9 settled cycles before the record ends
    t_on = 45e-9 - 18.5 * P
    d, e = ring(t, t_on, [(P, 0.8)] * 45, ramp=10, before=0.35)
    why, s = attempt(wave.settle, t, d, t_on - 0.5e-9)
    check("settle: a ring started too late for 10 settled cycles gives no value", why is not None,
          f"no value ({why})" if why else f"gave {s['n_settled']} cycles")
    d = np.full_like(t, 0.35)
    why, s = attempt(wave.settle, t, d, 0.0)
    check("settle: a ring held off throughout gives no value", why is not None, f"no value ({why})" if why else "gave a value")


# ---------------------------------------------------------------------------------------------------------
# wave.phase_error_deg

PH_P, PH_T0, PH_N = 0.8e-9, 0.3e-9, 30    # ph0's whole cycles j = 0..29; the last 10 are j = 20..29


def phases(late=None):
    """Eight phases 45 degrees apart; late maps (phase, cycle) -> degrees late (cycle None: every cycle)."""
    t = grid(PH_T0 + (PH_N + 0.5) * PH_P, 4e-12)
    late = late or {}
    out = []
    for k in range(8):
        rises = []
        for j in range(PH_N + 1):
            deg = late.get((k, j), late.get((k, None), 0.0))
            rises.append(PH_T0 + j * PH_P + k * PH_P / 8 + deg / 360 * PH_P)
        out.append(square(t, rises, PH_P / 2))
    return t, out


def test_phase():
    t, ph = phases()
    why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
    check("phase: eight phases 45 degrees apart", err is not None and err < 0.05,
          f"{err:.4f} deg" if err is not None else f"no value ({why})")
    for k, deg in ((3, 10.0), (3, -10.0), (1, 10.0), (7, 10.0)):
        t, ph = phases({(k, None): deg})
        why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
        check(f"phase: ph{k} {abs(deg):.0f} degrees {'late' if deg > 0 else 'early'} gives 10",
              near(err, 10.0, 0.05), f"{err:.4f} deg" if err is not None else f"no value ({why})")
    for a, b in ((2, 3), (6, 7), (0, 1)):
        t, ph = phases()
        ph[a], ph[b] = ph[b], ph[a]
        why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
        check(f"phase: ph{a} and ph{b} swapped do not pass", why is not None or err > 40,
              f"no value ({why})" if why else f"{err:.2f} deg")


def test_phase_worst():
    # the largest spacing error: which phase, in both orders
    for one, two in (((1, 5.0), (7, 10.0)), ((1, 10.0), (7, 5.0))):
        t, ph = phases({(one[0], None): one[1], (two[0], None): two[1]})
        why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
        check(f"phase: ph{one[0]} {one[1]:.0f} and ph{two[0]} {two[1]:.0f} degrees late give 10", near(err, 10.0, 0.05),
              f"{err:.4f} deg" if err is not None else f"no value ({why})")
    # a ramp of lags: only the first spacing (ph0 to ph1) or only the last (ph7 to the next ph0) is 14
    # degrees off, the others 2
    for name, late, want in (("first", {(k, None): 2.0 * (8 - k) for k in range(1, 8)}, 14.0),
                             ("last", {(k, None): 2.0 * k for k in range(1, 8)}, 14.0)):
        t, ph = phases(late)
        why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
        check(f"phase: the {name} spacing alone 14 degrees off gives 14", near(err, want, 0.05),
              f"{err:.4f} deg" if err is not None else f"no value ({why})")
    # a phase that misses its edge (a runt) in every other cycle, or in one of the last 10
    for name, cycles_missed in (("every other cycle", range(1, PH_N + 1, 2)), ("cycle 25", [25])):
        t, ph = phases()
        rises = [PH_T0 + j * PH_P + 3 * PH_P / 8 for j in range(PH_N + 1) if j not in cycles_missed]
        ph[3] = square(t, rises, PH_P / 2)
        why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
        check(f"phase: ph3 missing its edge in {name} does not pass", why is not None or err > 40,
              f"no value ({why})" if why else f"{err:.2f} deg")
    # which cycle: first and last of the last 10, and the one before them
    for j, inside in ((20, True), (29, True), (19, False)):
        t, ph = phases({(4, j): 10.0})
        why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, 0.0)
        want = 10.0 if inside else 0.0
        check(f"phase: ph4 10 degrees late in cycle {j} ({'inside' if inside else 'before'} the last 10) gives {want:.0f}",
              near(err, want, 0.05), f"{err:.4f} deg" if err is not None else f"no value ({why})")
    t, ph = phases()
    why, err = attempt(wave.phase_error_deg, t, ph, VDD / 2, PH_T0 + 21.5 * PH_P)
    check("phase: fewer than 10 whole cycles after t0 give no value", why is not None,
          f"no value ({why})" if why else f"{err:.3f} deg")


# ---------------------------------------------------------------------------------------------------------
# wave.phases_valid (phases_valid_ns, design review RV-15)

def test_phases_valid():
    t_en = 0.1e-9
    t, ph = phases()
    why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t_en)
    check("phases_valid: eight phases 45 degrees apart from the first cycle", near(v, PH_T0 - t_en, 0.01e-12),
          f"{v * 1e9:.4f} ns ({(PH_T0 - t_en) * 1e9:.4f})" if v is not None else f"no value ({why})")
    # one bad cycle: valid from the next one; late and early, and either side of the 6 degree bound
    for k, j, deg, first in ((3, 5, 10.0, 6), (3, 5, -10.0, 6), (6, 11, 6.5, 12), (6, 11, -6.5, 12),
                             (6, 11, 5.5, 0), (6, 11, -5.5, 0), (1, 0, 10.0, 1), (7, 19, 8.0, 20)):
        t, ph = phases({(k, j): deg})
        why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t_en)
        want = PH_T0 + first * PH_P - t_en
        check(f"phases_valid: ph{k} {abs(deg):.1f} degrees {'late' if deg > 0 else 'early'} in cycle {j} gives "
              f"cycle {first}", near(v, want, 0.01e-12),
              f"{v * 1e9:.4f} ns ({want * 1e9:.4f})" if v is not None else f"no value ({why})")
    # both orders of two bad cycles: the later one decides
    for a, b in ((3, 8), (8, 3)):
        t, ph = phases({(2, a): 10.0, (5, b): -10.0})
        why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t_en)
        want = PH_T0 + 9 * PH_P - t_en
        check(f"phases_valid: bad cycles {a} (ph2) and {b} (ph5) give cycle 9", near(v, want, 0.01e-12),
              f"{v * 1e9:.4f} ns ({want * 1e9:.4f})" if v is not None else f"no value ({why})")
    # two phases swapped in cycles 0..6 (the order of their edges reversed), then in order
    t, _ = phases()
    ph = []
    for k in range(8):
        kk = {2: 3, 3: 2}.get(k, k)
        rises = [PH_T0 + j * PH_P + (kk if j <= 6 else k) * PH_P / 8 for j in range(PH_N + 1)]
        ph.append(square(t, rises, PH_P / 2))
    why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t_en)
    want = PH_T0 + 7 * PH_P - t_en
    check("phases_valid: ph2 and ph3 swapped in cycles 0-6 give cycle 7", near(v, want, 0.01e-12),
          f"{v * 1e9:.4f} ns ({want * 1e9:.4f})" if v is not None else f"no value ({why})")
    # a missing (runt) edge of ph3 in cycle 12: cycle 12 is bad, valid from 13
    t, ph = phases()
    ph[3] = square(t, [PH_T0 + j * PH_P + 3 * PH_P / 8 for j in range(PH_N + 1) if j != 12], PH_P / 2)
    why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t_en)
    want = PH_T0 + 13 * PH_P - t_en
    check("phases_valid: ph3 missing its edge in cycle 12 gives cycle 13", near(v, want, 0.01e-12),
          f"{v * 1e9:.4f} ns ({want * 1e9:.4f})" if v is not None else f"no value ({why})")
    # en's crossing: cycles before it do not count; t_en inside cycle 4 gives cycle 5
    t, ph = phases({(3, 2): 20.0})
    t4 = PH_T0 + 4.5 * PH_P
    why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t4)
    want = PH_T0 + 5 * PH_P - t4
    check("phases_valid: a bad cycle before en does not count", near(v, want, 0.01e-12),
          f"{v * 1e9:.4f} ns ({want * 1e9:.4f})" if v is not None else f"no value ({why})")
    # no value: fewer than 10 valid cycles at the end, the last cycle bad, a phase stopped, ph0 stopped, a
    # flat record, en too late
    cases = [("a bad cycle 20 (9 valid cycles follow)", phases({(4, 20): 10.0})),
             ("the last whole cycle bad", phases({(4, PH_N - 1): 10.0})),
             ("every cycle bad (ph5 10 degrees late)", phases({(5, None): 10.0}))]
    t, ph = phases()
    ph[6] = square(t, [PH_T0 + j * PH_P + 6 * PH_P / 8 for j in range(20)], PH_P / 2)
    cases.append(("ph6 stopped after cycle 19", (t, ph)))
    t, ph = phases()
    ph = [square(t, [PH_T0 + j * PH_P + k * PH_P / 8 for j in range(24)], PH_P / 2) for k in range(8)]
    cases.append(("every phase stopped after cycle 23", (t, ph)))
    t, _ = phases()
    cases.append(("flat phases at VDD/2 - 1 mV", (t, [np.full_like(t, VDD / 2 - 1e-3)] * 8)))
    for name, (t, ph) in cases:
        why, v = attempt(wave.phases_valid, t, ph, VDD / 2, t_en)
        check(f"phases_valid: {name} gives no value", why is not None,
              f"no value ({why})" if why else f"gave {v * 1e9:.4f} ns")
    t, ph = phases()
    why, v = attempt(wave.phases_valid, t, ph, VDD / 2, PH_T0 + 20.5 * PH_P)
    check("phases_valid: fewer than 10 cycles after en give no value", why is not None,
          f"no value ({why})" if why else f"gave {v * 1e9:.4f} ns")


# ---------------------------------------------------------------------------------------------------------
# wave.path_delays (path_delay_ps_ph0..7, design review RV-10)

PD_P, PD_T0, PD_N = 0.8e-9, 0.2e-9, 30


def paths(delay, t_end=None, missing=None, dead=None):
    """d1..d4 (sines, stage k's rising zero crossing (k - 1)/8 of a period after stage 1's) and ph0..ph7,
    each phase rising delay(k, j) after its stage's crossing in cycle j (ph0..ph3 after d1..d4 rising,
    ph4..ph7 after d1..d4 falling). missing: (phase, cycle) whose edge is left out; dead: a stage held at
    0.3 V. Returns (t, diffs, phases)."""
    t = grid(t_end or PD_T0 + (PD_N + 0.4) * PD_P)
    diffs = []
    for k in range(1, 5):
        d = 0.35 * np.sin(2 * np.pi * (t - PD_T0 - (k - 1) * PD_P / 8) / PD_P)
        diffs.append(np.full_like(t, 0.3) if dead == k else d)
    ph = []
    for k in range(8):
        stage, half = k % 4 + 1, (0.0 if k < 4 else 0.5)
        rises = [PD_T0 + (stage - 1) * PD_P / 8 + (j + half) * PD_P + delay(k, j) for j in range(-1, PD_N + 1)
                 if (k, j) != missing]
        ph.append(square(t, rises, PD_P / 2))
    return t, diffs, ph


def test_path_delays():
    t_set = PD_T0 + 5 * PD_P
    cases = [("mixed, under half a period", [300, 310, 295, 305, 320, 290, 300, 312]),
             ("over half a period", [450, 460, 440, 470, 455, 445, 465, 450]),
             ("rising paths faster", [100, 100, 100, 100, 200, 200, 200, 200]),
             ("falling paths faster", [200, 200, 200, 200, 100, 100, 100, 100]),
             ("rising order reversed", [107, 106, 105, 104, 103, 102, 101, 100])]
    for name, dl in cases:
        t, diffs, ph = paths(lambda k, j: dl[k] * 1e-12)
        why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set, t[-1])
        err = max(abs(g * 1e12 - w) for g, w in zip(got, dl)) if got else None
        check(f"path_delays: planted delays ({name})", err is not None and err < 0.1,
              f"worst {err:.4f} ps off; got {' '.join(f'{g * 1e12:.2f}' for g in got)}" if got else f"no value ({why})")
    # only the last 10 crossings after the ring settled and before the window's end count
    t, diffs, ph = paths(lambda k, j: (400e-12 if j < 15 else 300e-12))
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set, t[-1])
    check("path_delays: 400 ps before cycle 15, 300 ps after, gives 300", got is not None and
          max(abs(g - 300e-12) for g in got) < 0.1e-12,
          f"{' '.join(f'{g * 1e12:.2f}' for g in got)}" if got else f"no value ({why})")
    t_win = PD_T0 + 14.9 * PD_P      # the window ends before cycle 15 of stage 1 (and before its falling edges)
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set - 5 * PD_P, t_win)
    check("path_delays: a window ending before cycle 15 gives 400", got is not None and
          max(abs(g - 400e-12) for g in got) < 0.1e-12,
          f"{' '.join(f'{g * 1e12:.2f}' for g in got)}" if got else f"no value ({why})")
    # a delay alternating 290/310 ps gives its mean
    t, diffs, ph = paths(lambda k, j: (290e-12 if j % 2 else 310e-12))
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set, t[-1])
    check("path_delays: 290 and 310 ps in turn give 300", got is not None and
          max(abs(g - 300e-12) for g in got) < 0.1e-12,
          f"{' '.join(f'{g * 1e12:.2f}' for g in got)}" if got else f"no value ({why})")
    # a missing edge of ph2 in one of the last 10 cycles: that crossing pairs with the next edge, a
    # period late, so the mean is a tenth of a period high, never the planted delay
    t, diffs, ph = paths(lambda k, j: 300e-12, missing=(2, PD_N - 3))
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set, t[-1])
    check("path_delays: ph2 missing an edge reads a tenth of a period high",
          got is not None and near(got[2], 300e-12 + PD_P / 10, 0.1e-12) and near(got[1], 300e-12, 0.1e-12),
          f"ph2 {got[2] * 1e12:.2f} ps ({(300e-12 + PD_P / 10) * 1e12:.2f})" if got else f"no value ({why})")
    # no value: a dead stage, a phase with no edges, too few crossings after the ring settled
    t, diffs, ph = paths(lambda k, j: 300e-12, dead=3)
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set, t[-1])
    check("path_delays: a dead stage 3 gives no value", why is not None, f"no value ({why})" if why else f"gave {got}")
    t, diffs, ph = paths(lambda k, j: 300e-12)
    ph[5] = np.zeros_like(t)
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, t_set, t[-1])
    check("path_delays: ph5 stuck low gives no value", why is not None, f"no value ({why})" if why else f"gave {got}")
    why, got = attempt(wave.path_delays, t, diffs, ph, VDD / 2, PD_T0 + 22 * PD_P, t[-1])
    check("path_delays: 8 crossings after the ring settled give no value", why is not None,
          f"no value ({why})" if why else f"gave {got}")


def test_mean_between():
    t = grid(3e-9, 7e-12)
    for a, b in ((0.5e-9, 1.95e-9), (0.5013e-9, 2.7071e-9)):
        m = wave.mean_between(t, 1e-3 * t / 1e-9, a, b)
        check(f"mean_between: a ramp from {a * 1e9:.4f} to {b * 1e9:.4f} ns gives its middle",
              near(m, 1e-3 * (a + b) / 2 / 1e-9, 1e-12), f"{m * 1e3:.6f} mA ({(a + b) / 2 / 1e-9:.6f})")
    x = np.where(t < 1.0e-9, 1.0, 3.0)
    m = wave.mean_between(t, x, 0.5e-9, 1.5e-9)
    check("mean_between: a step in the middle of the window gives the mean of its levels", near(m, 2.0, 0.01),
          f"{m:.4f} (2)")


# ---------------------------------------------------------------------------------------------------------
# wave.least_swing (swing_min_mv of tb_vco_post.py)

def test_least_swing():
    t = grid(30e-9)
    for sw in ((0.60, 0.70, 0.80, 0.90), (0.90, 0.80, 0.70, 0.60), (0.90, 0.60, 0.80, 0.70)):
        diffs = [ring(t, -0.25e-9 + k * 0.125e-9, [(1e-9, pp)] * 31)[0] for k, pp in enumerate(sw)]
        why, m = attempt(wave.least_swing, t, diffs, 2e-9)
        check(f"least_swing: outputs of {'/'.join(f'{x * 1e3:.0f}' for x in sw)} mV give 600", near(m, 0.6, 1e-4),
              f"{m * 1e3:.2f} mV" if m is not None else f"no value ({why})")
    # one cycle of output 2 short: the first and last of its last 10 whole cycles (29 is its last), and
    # the one before them
    for j, want in ((20, 0.70), (29, 0.70), (19, 0.80)):
        cyc = [(1e-9, 0.70 if i == j else 0.80) for i in range(31)]
        diffs = [ring(t, -0.25e-9, [(1e-9, 0.9)] * 31)[0], ring(t, -0.125e-9, cyc)[0]]
        why, m = attempt(wave.least_swing, t, diffs, 2e-9)
        check(f"least_swing: output 2 short in cycle {j} gives {want * 1e3:.0f} mV", near(m, want, 1e-4),
              f"{m * 1e3:.2f} mV" if m is not None else f"no value ({why})")
    diffs = [ring(t, -0.25e-9, [(1e-9, 0.8)] * 31)[0]] * 3 + [np.zeros_like(t)]
    why, m = attempt(wave.least_swing, t, diffs, 2e-9)
    check("least_swing: a dead fourth output gives no value", why is not None, f"no value ({why})" if why else f"{m * 1e3:.1f} mV")


# ---------------------------------------------------------------------------------------------------------
# wave.read_wrdata and wave.fmt

def test_read():
    path = os.path.join(HT, "read_good.dat")
    t = grid(1e-9, 10e-12)
    cols = [("time", t), ("d4", np.sin(1e10 * t)), ("v(en)", np.full_like(t, 1.2)), ("idd", -1e-3 * t / 1e-9)]
    write_wrdata(path, cols)
    w = wave.read_wrdata(path)
    ok = list(w) == [c[0] for c in cols] and all(np.allclose(w[n], a, rtol=1e-8, atol=1e-20) for n, a in cols)
    check("read_wrdata: names and columns as written", ok, f"names {list(w)}, {len(w['time'])} rows")
    good = open(path).read()
    lines = good.splitlines(keepends=True)
    mid = len(lines) // 2
    bad = {
        "an empty file": "",
        "a header alone": lines[0],
        "9 rows": "".join(lines[:10]),
        "a last line cut mid-number": good[:-9],
        "a last line cut inside an exponent": good.rstrip()[:-1],
        "a last line cut between columns": "".join(lines[:-1]) + lines[-1][:33],
        "a non-number": "".join(lines[:mid]) + lines[mid].replace("e", "x", 1) + "".join(lines[mid + 1:]),
        "a nan": "".join(lines[:mid]) + field(lines[mid], 1, "nan") + "".join(lines[mid + 1:]),
        "an inf": "".join(lines[:mid]) + field(lines[mid], 3, "-inf") + "".join(lines[mid + 1:]),
        "a row missing a column": "".join(lines[:mid]) + field(lines[mid], 2) + "".join(lines[mid + 1:]),
        "a header missing a name": lines[0].replace(" d4 ", " ", 1) + "".join(lines[1:]),
        "a header with a name too many": lines[0].rstrip("\n") + " extra\n" + "".join(lines[1:]),
    }
    missing = os.path.join(HT, "read_missing.dat")
    if os.path.exists(missing):
        os.remove(missing)
    why = fails_to_read(missing)
    check("read_wrdata: a missing record is refused", why is not None, why or "read")
    for name, text in bad.items():
        p = os.path.join(HT, "read_bad.dat")
        open(p, "w").write(text)
        why = fails_to_read(p)
        check(f"read_wrdata: {name} is refused", why is not None, why or "read as a record")


def test_fmt():
    ok = wave.fmt("f_ghz", 1.234567891) == "f_ghz = 1.23457" and wave.fmt("div_ratio", 8) == "div_ratio = 8" \
        and wave.fmt("x", np.float64(-0.0123456789)) == "x = -0.0123457" and wave.fmt("y", 2.5e-12) == "y = 2.5e-12"
    check("fmt: name = number, six significant digits", ok, wave.fmt("f_ghz", 1.234567891))
    for v in (None, float("nan"), float("inf"), -float("inf"), np.float64("nan"), np.float32("nan"), np.float32("inf")):
        why, out = attempt(wave.fmt, "x", v)
        check(f"fmt: {type(v).__name__} {v} gives no value", why is not None, out or why)


# ---------------------------------------------------------------------------------------------------------
# The band figures (wave.band_figures, wave.tuning_pct; printed by benches/band.py)

def table(steps_pct, f0=1.5):
    """32 frequencies from f0 down, the step from code c to c + 1 being steps_pct[c] (percent of f(c+1))."""
    f = [f0]
    for s in steps_pct:
        f.append(f[-1] / (1 + s / 100))
    return f


def test_band_figures():
    f = table([2.5] * 31)
    g = wave.band_figures(f)
    ok = near(g["max_step_pct"], 2.5, 1e-9) and near(g["f_max_ghz"], 1.5, 1e-12) and near(g["f_min_ghz"], f[31], 1e-12) \
        and near(g["span"], 1.025 ** 31, 1e-9)
    check("band: even steps of 2.5%", ok, f"max step {g['max_step_pct']:.4f}%, span {g['span']:.4f} ({1.025 ** 31:.4f})")
    for at in (0, 30, 15):
        s = [2.5] * 31
        s[at] = 3.9
        s[30 - at if at != 15 else 16] = 3.8      # a runner-up, on the other side
        g = wave.band_figures(table(s))
        check(f"band: the largest step between codes {at} and {at + 1}",
              near(g["max_step_pct"], 3.9, 1e-9) and g["max_step_at_code"] == at,
              f"{g['max_step_pct']:.4f}% at code {g['max_step_at_code']}")
    f = table([2.5] * 31)
    rising = f[::-1]
    g = wave.band_figures(rising)
    check("band: a table that rises with code: least and most swapped in place",
          near(g["f_min_ghz"], f[31], 1e-12) and near(g["f_max_ghz"], 1.5, 1e-12) and near(g["max_step_pct"], 100 * (1 - 1 / 1.025), 1e-9),
          f"f_min {g['f_min_ghz']:.4f}, f_max {g['f_max_ghz']:.4f}, max step {g['max_step_pct']:.4f}%")
    f = [1.2 - 0.01 * c for c in range(32)]
    f[7], f[20] = 0.7, 1.9
    g = wave.band_figures(f)
    check("band: least and most inside the table", g["f_min_ghz"] == 0.7 and g["f_max_ghz"] == 1.9 and near(g["span"], 1.9 / 0.7, 1e-12),
          f"f_min {g['f_min_ghz']}, f_max {g['f_max_ghz']}, span {g['span']:.4f}")
    # the code nearest 1.00 GHz: at either end, and between two codes on either side
    for name, f, want in (("code 0", [1.005 - 0.02 * c for c in range(32)], 0),
                          ("code 31", [1.63 - 0.02 * c for c in range(32)], 31),
                          ("above", [1.0 + 0.02 * (10.4 - c) for c in range(32)], 10),
                          ("below", [1.0 + 0.02 * (10.6 - c) for c in range(32)], 11)):
        g = wave.band_figures(f)
        check(f"band: the code nearest 1 GHz ({name})", g["code_1ghz"] == want, f"code {g['code_1ghz']} ({want})")
    for fc, fd, fu, wd, wu in ((1.0, 0.85, 1.2, 15.0, 20.0), (1.0, 0.5, 2.0, 50.0, 100.0), (1.25, 1.0, 1.5, 20.0, 20.0)):
        d, u = wave.tuning_pct(fc, fd, fu)
        check(f"band: tuning {fd}/{fc}/{fu} GHz gives -{wd:.0f}% +{wu:.0f}%", near(d, wd, 1e-9) and near(u, wu, 1e-9),
              f"down {d:.4f}%, up {u:.4f}%")


# ---------------------------------------------------------------------------------------------------------
# benches/tb_vco_post.py as a script on synthetic tb_vco.dat records

# en rises through VDD/2 at 2.05 ns; the ring starts at 2.3 ns and ramps over 10 periods; output k lags
# output 1 by (k - 1)/8 of a period, so c4's cycle j starts at 2.6 ns + j P and c4 is settled from cycle
# 9, 9.8 ns: start_ns 7.75. The record ends at 34.54 ns; c4's last whole cycle is j = 38, so its last 10
# are j = 29..38 (25.8-33.8 ns).
P = 0.8e-9
T_EN, T_ON = 2.05e-9, 2.3e-9
T_END = T_ON + 40.3 * P
T_PH = T_ON + 0.1 * P
NAMES = ["time", "d1", "d2", "d3", "d4"] + [f"v(ph{k})" for k in range(8)] + ["v(div8)", "v(en)", "idd", "cm", "biasn"]


def t_out(k):
    return T_ON + (k - 1) * P / 8


def last_whole(k):
    """Index of output k's last whole cycle in the record."""
    return int((T_END - t_out(k)) // P) - 1


def macro(path, swings=(0.70, 0.72, 0.74, 0.76), pp_of=None, late=None, div=8, en=True, run=True,
          stop=None, t_end=T_END, drop=None, biasn_tail=False, en_at=2.0e-9, held=None, ph_top=None):
    """A synthetic tb_vco.dat. pp_of maps (output, cycle) -> peak-to-peak; late maps phase -> degrees;
    stop: the ring stops dead at that time; drop: a vector left out of the record; biasn_tail: biasn
    steps 5% up in the record's last 0.2 ns, after c4's last whole cycle; en_at: en's 100 ps ramp starts
    here (its 50% crossing 50 ps later); held: the supply current before the ring starts, a function of
    t (0.2 mA when None); ph_top maps phase -> its high level as a share of VDD (1 when left out)."""
    t = grid(t_end, 4e-12)
    n = int(np.ceil((t_end - T_ON) / P)) + 2
    cols = {"time": t}
    for k in range(1, 5):
        cyc = [(P, (pp_of or {}).get((k, j), swings[k - 1])) for j in range(n)]
        if stop is not None:
            cyc = cyc[:int((stop - t_out(k)) // P)]
        d = ring(t, t_out(k), cyc, ramp=10, before=0.35 if k % 2 == 0 else -0.35)[0] if run else \
            np.full_like(t, 0.35 if k % 2 == 0 else -0.35)
        cols[f"d{k}"] = d
    for k in range(8):
        deg = (late or {}).get(k, 0.0)
        rises = [T_PH + j * P + k * P / 8 + deg / 360 * P for j in range(n)] if run else []
        if stop is not None:
            rises = [r for r in rises if r < stop]
        cols[f"v(ph{k})"] = square(t, rises, P / 2) * (ph_top or {}).get(k, 1.0)
    rises = [T_PH + 0.3 * P + m * div * P for m in range(n // div + 1)] if run else []
    if stop is not None:
        rises = [r for r in rises if r < stop]
    cols["v(div8)"] = square(t, rises, div * P / 2)
    cols["v(en)"] = VDD * np.clip((t - en_at) / 0.1e-9, 0, 1) if en else np.zeros_like(t)
    # supply current rising 1 mA every 10 ns about 3 mA at the middle of c4's last 10 cycles
    t_mid = t_out(4) + (last_whole(4) - 4) * P
    cols["idd"] = np.where(t < T_ON, 0.2e-3 if held is None else held(t), 3e-3 + 1e-3 * (t - t_mid) / 10e-9)
    cols["cm"] = np.full_like(t, 0.65)
    cols["biasn"] = np.where(t < T_ON, 0.4625, 0.4625 + 0.0155 * np.exp(-(t - T_ON) / 2e-9))
    if biasn_tail:
        cols["biasn"] = np.where(t > t_end - 0.2e-9, 0.4625 * 1.05, cols["biasn"])
    write_wrdata(path, [(nm, cols[nm]) for nm in NAMES if nm != drop])


figures = wave.figures   # {name: value} of a script's "name = number" lines


def post(folder):
    """Runs tb_vco_post.py on folder: (exit code, {name: value} of its "name = number" lines, output)."""
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tb_vco_post.py"), folder],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_VDD=str(VDD)), cwd=ROOT)
    return done.returncode, figures(done.stdout), done.stdout + done.stderr


def run_dir(name):
    d = os.path.join(HT, "post_" + name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def show(figs, *names):
    return ", ".join(f"{n} {figs[n]:.6g}" if n in figs else f"{n} none" for n in names)


def test_post_good():
    d = run_dir("good")
    macro(os.path.join(d, "tb_vco.dat"))
    rc, g, out = post(d)
    want = {"start_ns": (T_ON + 3 * P / 8 + 9 * P - T_EN) * 1e9, "f_ghz": 1e-9 / P, "swing_min_mv": 700.0,
            "phase_err_deg": 0.0, "idd_ma": 3.0, "div_ratio": 8.0, "settled_cycles": last_whole(4) - 9 + 1,
            "running_ring_cm_v": 0.65, "phase_gap_pct": 0.0}
    tol = {"start_ns": 1e-3, "f_ghz": 1e-6, "swing_min_mv": 0.1, "phase_err_deg": 0.05, "idd_ma": 0.002,
           "div_ratio": 1e-4, "settled_cycles": 0, "running_ring_cm_v": 1e-4, "phase_gap_pct": 1e-3}
    for n, v in want.items():
        check(f"tb_vco_post: {n} of a known record", near(g.get(n), v, tol[n]), f"{g.get(n)} ({v:.6g})")
    check("tb_vco_post: a good record exits 0", rc == 0, f"exit {rc}" + ("" if rc == 0 else ": " + out[-300:]))
    # design review RV-1 lines: biasn relaxes from 0.478 V to 0.4625 V with 2 ns from 2.3 ns, so it stays
    # within 1% from 2.3 + 2 ln(0.0155/0.004625) = 4.718 ns, 2.668 ns after en; the ring's swing holds.
    check("tb_vco_post: biasn_settle_ns of a known record", near(g.get("biasn_settle_ns"), 2.668, 0.01),
          show(g, "biasn_settle_ns", "biasn_running_v"))
    check("tb_vco_post: swing_drift_pct of a steady ring", near(g.get("swing_drift_pct"), 0.0, 0.01), show(g, "swing_drift_pct"))
    d = run_dir("drift")
    j = last_whole(4)
    macro(os.path.join(d, "tb_vco.dat"), pp_of={(4, j): 0.76 * 0.98})
    rc, g, out = post(d)
    check("tb_vco_post: swing_drift_pct of a last cycle 2% short", near(g.get("swing_drift_pct"), -2.0, 0.01), show(g, "swing_drift_pct"))
    d = run_dir("biasn_tail")
    macro(os.path.join(d, "tb_vco.dat"), biasn_tail=True)
    rc, g, out = post(d)
    check("tb_vco_post: biasn still moving at the record's end gives no biasn_settle_ns and exits non-zero",
          rc != 0 and "biasn_settle_ns" not in g, f"exit {rc}, {show(g, 'biasn_settle_ns')}; {out.strip().splitlines()[-1][:80]}")


def test_post_worst():
    for sw in ((0.60, 0.70, 0.80, 0.90), (0.90, 0.80, 0.70, 0.60), (0.90, 0.60, 0.80, 0.70)):
        d = run_dir("swing")
        macro(os.path.join(d, "tb_vco.dat"), swings=sw)
        rc, g, out = post(d)
        check(f"tb_vco_post: swing_min_mv of outputs {'/'.join(f'{s * 1e3:.0f}' for s in sw)} mV is 600",
              near(g.get("swing_min_mv"), 600.0, 0.1) and rc == 0, show(g, "swing_min_mv") + f", exit {rc}")
    # one cycle of output 1 5% short: the first and last of its last 10 cycles, and the one before
    j1 = last_whole(1)
    for j, inside in ((j1 - 9, True), (j1, True), (j1 - 10, False)):
        d = run_dir("dip")
        macro(os.path.join(d, "tb_vco.dat"), swings=(0.80, 0.90, 0.90, 0.90), pp_of={(1, j): 0.76})
        rc, g, out = post(d)
        want = 760.0 if inside else 800.0
        check(f"tb_vco_post: output 1 5% short in its cycle {j - j1 - 1} from the end gives {want:.0f} mV",
              near(g.get("swing_min_mv"), want, 0.1), show(g, "swing_min_mv"))
    d = run_dir("late")
    macro(os.path.join(d, "tb_vco.dat"), late={5: 10.0})
    rc, g, out = post(d)
    check("tb_vco_post: ph5 10 degrees late gives phase_err_deg 10", near(g.get("phase_err_deg"), 10.0, 0.05),
          show(g, "phase_err_deg"))
    # full swing (the rows tune_phases_mc): ph5 rising only to 0.6 VDD falls 40% short of the top rail
    d = run_dir("short_phase")
    macro(os.path.join(d, "tb_vco.dat"), ph_top={5: 0.6})
    rc, g, out = post(d)
    check("tb_vco_post: ph5 reaching only 0.6 VDD gives phase_gap_pct 40", near(g.get("phase_gap_pct"), 40.0, 0.01),
          show(g, "phase_gap_pct") + f", exit {rc}")
    d = run_dir("div16")
    macro(os.path.join(d, "tb_vco.dat"), div=16)
    rc, g, out = post(d)
    check("tb_vco_post: a divider by 16 gives div_ratio 16", near(g.get("div_ratio"), 16.0, 1e-4), show(g, "div_ratio"))


ROW_FIGURES = ("start_ns", "f_ghz", "swing_min_mv", "phase_err_deg", "idd_ma", "div_ratio", "phase_gap_pct")


def refused(name, folder, figures=ROW_FIGURES, held_whole=False):
    """The script must exit non-zero and print none of the figures. When figures leaves some of the row
    figures (ROW_FIGURES) out, a second check asks that none of them be printed at all."""
    rc, g, out = post(folder)
    shown = [n for n in figures if n in g]
    why = [ln for ln in out.splitlines() if "no value" in ln or "Error" in ln][-1:] or [out.strip().splitlines()[-1] if out.strip() else ""]
    check(f"tb_vco_post: {name} fails", rc != 0 and not shown,
          f"exit {rc}, {'printed ' + ' '.join(shown) if shown else 'no figure'}; {why[0][:90]}")
    # RV-10, RV-15: a record that cannot be read, or a ring that never settled, gives no path delay nor
    # phases_valid_ns; idd_held_ma only where the record is read and holds its whole window before en
    late = [n for n in NEW_FIGURES if n in g and not (held_whole and n in ("idd_held_ma",) + HELD_PH)]
    check(f"tb_vco_post: {name} gives none of the new figures", not late,
          f"printed {' '.join(late)}" if late else "none printed" + (f" ({show(g, 'idd_held_ma')})" if held_whole else ""))
    if set(figures) != set(ROW_FIGURES):
        shown = [n for n in ROW_FIGURES if n in g]
        check(f"tb_vco_post: {name} prints none of the row figures", not shown,
              f"printed {' '.join(shown)} beside exit {rc}" if shown else "none printed")


def test_post_records():
    d = run_dir("good_text")
    macro(os.path.join(d, "tb_vco.dat"))
    good = open(os.path.join(d, "tb_vco.dat")).read()
    lines = good.splitlines(keepends=True)
    mid = len(lines) // 2
    cases = {
        "a folder with no tb_vco.dat": None,
        "an empty record": "",
        "a header alone": lines[0],
        "5 rows": "".join(lines[:6]),
        "a last line cut mid-number": good[:-70],
        "a non-number": "".join(lines[:mid]) + lines[mid].replace("e", "x", 3) + "".join(lines[mid + 1:]),
        "a nan in d4": "".join(lines[:mid]) + field(lines[mid], 4, "nan") + "".join(lines[mid + 1:]),
        "a row missing a column": "".join(lines[:mid]) + field(lines[mid], 7) + "".join(lines[mid + 1:]),
        "a header missing a name (d2)": lines[0].replace(" d2 ", " ", 1) + "".join(lines[1:]),
        "a record cut at 12 ns": "".join(lines[:int(12e-9 / 4e-12) + 2]),
    }
    for name, text in cases.items():
        d = run_dir("bad")
        if text is not None:
            open(os.path.join(d, "tb_vco.dat"), "w").write(text)
        # cut at 12 ns, the record reads; the settled figures must go (swing, phase and div8: see refused)
        refused(name, d, ("start_ns", "f_ghz", "idd_ma") if "12 ns" in name else ROW_FIGURES, held_whole="12 ns" in name)
    d = run_dir("no_div8")
    macro(os.path.join(d, "tb_vco.dat"), drop="v(div8)")
    rc, g, out = post(d)
    check("tb_vco_post: a record without v(div8) exits non-zero", rc != 0,
          f"exit {rc}; printed {' '.join(n for n in ROW_FIGURES if n in g) or 'no figure'} before it stopped")
    d = run_dir("dies")
    macro(os.path.join(d, "tb_vco.dat"), stop=20e-9)
    refused("a ring that stops dead at 20 ns", d, ("start_ns", "f_ghz", "swing_min_mv", "idd_ma"), held_whole=True)
    d = run_dir("held")
    macro(os.path.join(d, "tb_vco.dat"), en=False, run=False)
    refused("a ring held off (en low, c4 at full differential)", d, ("start_ns", "f_ghz", "swing_min_mv", "phase_err_deg", "idd_ma", "div_ratio"))


# The figures of design review RV-10, RV-11 and RV-15: records that no row reads, so a missing one prints its
# reason and leaves the exit code as the other figures set it.
PATH_FIGURES = tuple(f"path_delay_ps_ph{k}" for k in range(8)) + ("path_delay_mean_ps", "path_delay_spread_ps",
                                                                    "path_delay_sigma_ps")
HELD_PH = tuple(f"held_ph{k}_v" for k in range(8))
NEW_FIGURES = PATH_FIGURES + ("phases_valid_ns", "idd_held_ma") + HELD_PH


def reason(out, name):
    """The script's "name: no value (...)" line for a figure, or None."""
    lines = [ln for ln in out.splitlines() if ln.startswith(name) and ": no value (" in ln]
    return lines[0] if lines else None


def test_post_new():
    # the known record: every path 0.1 P = 80 ps after its stage's crossing; phases valid from ph0's first
    # edge after en (T_PH); 0.2 mA held
    d = run_dir("new_good")
    macro(os.path.join(d, "tb_vco.dat"))
    rc, g, out = post(d)
    ok = rc == 0 and all(near(g.get(n), 80.0, 0.01) for n in PATH_FIGURES[:9]) \
        and near(g.get("path_delay_spread_ps"), 0.0, 0.01) and near(g.get("path_delay_sigma_ps"), 0.0, 0.01)
    check("tb_vco_post: path delays of a known record (80 ps each)", ok, show(g, *PATH_FIGURES) + f", exit {rc}")
    check("tb_vco_post: phases_valid_ns of a known record", near(g.get("phases_valid_ns"), (T_PH - T_EN) * 1e9, 1e-4),
          show(g, "phases_valid_ns") + f" ({(T_PH - T_EN) * 1e9:.4f})")
    check("tb_vco_post: idd_held_ma of a known record", near(g.get("idd_held_ma"), 0.2, 1e-6), show(g, "idd_held_ma"))
    # RV-28: every phase of the synthetic record is low before its first edge, so each held level is 0
    check("tb_vco_post: held_ph0_v .. held_ph7_v of a known record (all 0 V)",
          all(near(g.get(n), 0.0, 1e-9) for n in HELD_PH), show(g, *HELD_PH))
    # each phase's own path, in both orders: ph k k ps (0.45 k degrees) late, then 7 - k ps
    for name, ps in (("ph k k ps late", list(range(8))), ("ph k 7 - k ps late", list(range(7, -1, -1)))):
        d = run_dir("new_paths")
        macro(os.path.join(d, "tb_vco.dat"), late={k: ps[k] * 1e-12 / P * 360 for k in range(8)})
        rc, g, out = post(d)
        want = [80.0 + x for x in ps]
        ok = rc == 0 and all(near(g.get(f"path_delay_ps_ph{k}"), want[k], 0.02) for k in range(8)) \
            and near(g.get("path_delay_mean_ps"), 83.5, 0.02) and near(g.get("path_delay_spread_ps"), 7.0, 0.02) \
            and near(g.get("path_delay_sigma_ps"), float(np.std(ps, ddof=1)), 0.01)
        check(f"tb_vco_post: path delays with {name}", ok, show(g, *PATH_FIGURES) + f", exit {rc}")
    # two paths off: ph1 10 ps late, ph6 10 ps early (4.5 degrees, inside the 6 of RV-15)
    d = run_dir("new_two")
    macro(os.path.join(d, "tb_vco.dat"), late={1: 4.5, 6: -4.5})
    rc, g, out = post(d)
    dl = [80.0, 90.0, 80.0, 80.0, 80.0, 80.0, 70.0, 80.0]
    ok = near(g.get("path_delay_ps_ph1"), 90.0, 0.01) and near(g.get("path_delay_ps_ph6"), 70.0, 0.01) \
        and near(g.get("path_delay_mean_ps"), 80.0, 0.01) and near(g.get("path_delay_spread_ps"), 20.0, 0.01) \
        and near(g.get("path_delay_sigma_ps"), float(np.std(dl, ddof=1)), 0.01) \
        and near(g.get("phases_valid_ns"), (T_PH - T_EN) * 1e9, 1e-4)
    check("tb_vco_post: ph1 10 ps late and ph6 10 ps early", ok and rc == 0,
          show(g, "path_delay_ps_ph1", "path_delay_ps_ph6", "path_delay_spread_ps", "path_delay_sigma_ps",
               "phases_valid_ns") + f", exit {rc}")
    # phases never valid (ph5 10 degrees late throughout): no phases_valid_ns, its reason, exit 0
    d = run_dir("new_late")
    macro(os.path.join(d, "tb_vco.dat"), late={5: 10.0})
    rc, g, out = post(d)
    check("tb_vco_post: phases never within 6 degrees give no phases_valid_ns, a reason and exit 0",
          rc == 0 and "phases_valid_ns" not in g and reason(out, "phases_valid_ns") is not None
          and near(g.get("phase_err_deg"), 10.0, 0.05),
          f"exit {rc}; {reason(out, 'phases_valid_ns') or show(g, 'phases_valid_ns')}")
    # the held current: a ramp 0.2 mA + 0.1 mA/ns, window 0.5 to 1.95 ns, mean 0.3225 mA
    d = run_dir("new_held")
    macro(os.path.join(d, "tb_vco.dat"), held=lambda t: 0.2e-3 + 0.1e-3 * t / 1e-9)
    rc, g, out = post(d)
    check("tb_vco_post: idd_held_ma of a ramp before en", near(g.get("idd_held_ma"), 0.3225, 1e-5) and rc == 0,
          show(g, "idd_held_ma") + f" (0.3225), exit {rc}")
    # en's crossing at 1.12 ns: window 0.5 to 1.02 ns (0.52 ns), mean 0.276 mA; at 1.00 ns the window is
    # 0.4 ns: no value, its reason, and the run otherwise as good (exit 0)
    d = run_dir("new_en_early")
    macro(os.path.join(d, "tb_vco.dat"), held=lambda t: 0.2e-3 + 0.1e-3 * t / 1e-9, en_at=1.07e-9)
    rc, g, out = post(d)
    check("tb_vco_post: en at 1.12 ns gives idd_held_ma over 0.5 to 1.02 ns", near(g.get("idd_held_ma"), 0.276, 1e-5),
          show(g, "idd_held_ma") + " (0.276)")
    d = run_dir("new_en_early")
    macro(os.path.join(d, "tb_vco.dat"), en_at=0.95e-9)
    rc, g, out = post(d)
    check("tb_vco_post: en at 1.00 ns (a 0.4 ns window) gives no idd_held_ma, a reason and exit 0",
          rc == 0 and "idd_held_ma" not in g and reason(out, "idd_held_ma") is not None,
          f"exit {rc}; {reason(out, 'idd_held_ma') or show(g, 'idd_held_ma')}")
    # en never rises but the ring runs: no idd_held_ma nor phases_valid_ns (reasons printed); the path
    # delays still read the settled ring
    d = run_dir("new_no_en")
    macro(os.path.join(d, "tb_vco.dat"), en=False)
    rc, g, out = post(d)
    check("tb_vco_post: en never rising gives no idd_held_ma nor phases_valid_ns, each with its reason",
          "idd_held_ma" not in g and "phases_valid_ns" not in g and reason(out, "idd_held_ma") is not None
          and reason(out, "phases_valid_ns") is not None and near(g.get("path_delay_mean_ps"), 80.0, 0.01),
          f"exit {rc}; {show(g, 'idd_held_ma', 'phases_valid_ns', 'path_delay_mean_ps')}")
    # the held-off case (DR-4): fails on start_ns as before; the new figures give reasons, never numbers
    d = run_dir("new_held_off")
    macro(os.path.join(d, "tb_vco.dat"), en=False, run=False)
    rc, g, out = post(d)
    shown = [n for n in NEW_FIGURES if n in g]
    why = [reason(out, n) for n in ("idd_held_ma", "phases_valid_ns", "path_delay_ps_ph0")]
    check("tb_vco_post: the held-off case fails on start_ns and gives reasons, no number, for the new figures",
          rc != 0 and "start_ns" not in g and reason(out, "start_ns") and not shown and all(why),
          f"exit {rc}, {'printed ' + ' '.join(shown) if shown else 'none printed'}; {why}")
    # a dead stage 3 after the ring settled: the path delays give no value (its reason), never a number
    d = run_dir("new_dead3")
    macro(os.path.join(d, "tb_vco.dat"), swings=(0.70, 0.72, 0.0, 0.76))
    rc, g, out = post(d)
    shown = [n for n in PATH_FIGURES if n in g]
    check("tb_vco_post: a dead stage 3 gives no path delay, and its reason",
          not shown and reason(out, "path_delay_ps_ph0") is not None,
          f"exit {rc}; {'printed ' + ' '.join(shown) if shown else reason(out, 'path_delay_ps_ph0')}")


# ---------------------------------------------------------------------------------------------------------
# benches/tb_summary.py (make tb): the netlist named from the run's cells.spice (design review RV-19)

def test_tb_summary():
    run = os.path.join(HT, "summary", "spec")
    where = "typ code=0.0 vsg=0.8"
    line = f"tb_vco {where}: idd_held_ma=3.6, start_ns=1.66, f_ghz=1.2421, path_delay_mean_ps=306.9, div_ratio=8\n"
    log = os.path.join(HT, "summary", "tb.log")
    ring_x = "* ring, extracted by the project\n* ring\n.subckt ring vdd vss\n.ends ring\n"
    ring_s = "* ring\n.subckt ring vdd vss\n.ends ring\n"
    rest = "* sg13g2_inv_1\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n* bias\n.subckt bias vdd vss\n.ends\n" \
           "* d2s\n.subckt d2s vdd vss\n.ends\n"
    for name, cells, folder, want in (
            ("the extracted ring", ring_x + rest, "typ_code_0.0_vsg_0.8", "(extracted core; bias, d2s schematic)"),
            ("the schematic ring", ring_s + rest, "typ_code_0.0_vsg_0.8", "(schematic: ring, bias, d2s)"),
            ("a run folder named otherwise", ring_x + rest, "typ_other", "(extracted core; bias, d2s schematic)"),
            ("no cells.spice", None, "typ_code_0.0_vsg_0.8", "(netlist unknown")):
        shutil.rmtree(os.path.join(HT, "summary"), ignore_errors=True)
        os.makedirs(os.path.join(run, "tb_vco", folder))
        if cells is not None:
            open(os.path.join(run, "tb_vco", folder, "cells.spice"), "w").write("* The cells of bench tb_vco\n" + cells)
        open(log, "w").write(line + f"Not a sign-off. Schematic of bias, d2s; runs in {run}\n")
        done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tb_summary.py"), log],
                              capture_output=True, text=True, cwd=ROOT)
        head = done.stdout.splitlines()[0] if done.stdout else done.stderr.strip()[-80:]
        check(f"tb_summary: {name} is named", head == f"tb_vco at {where} {want}:" or
              (want.endswith("unknown") and head.startswith(f"tb_vco at {where} {want}")), head)


# ---------------------------------------------------------------------------------------------------------
# benches/band.py as a script, with stand-ins for ngspice, iverilog and vvp

FAKE_NGSPICE = r'''#!PYTHON
"""Stand-in for ngspice in tests/test_measure.py: writes the records a band.py deck asks for, each a
synthetic ring at the frequency that $FAKE_BAND (JSON) gives, with no simulation."""
import json, os, re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
cfg = json.load(open(os.environ["FAKE_BAND"]))
os.chdir(os.path.dirname(os.path.abspath(sys.argv[-1])))
def record(name, f, t_end, en, key=None):
    key = key or name
    if key in cfg.get("omit", []):
        return
    t = 5e-12 * np.arange(int(t_end / 5e-12) + 1)
    t_on = 2.3e-9 if en else 0.0
    ph = 2 * np.pi * f * 1e9 * (t - t_on)
    d = 0.4 * np.sin(ph) * np.minimum(1, np.maximum(0, ph / (2 * np.pi * 5)) if en else 1)
    if f == 0:
        d = np.full_like(t, 0.35)
    cols = [t, d] + ([1.2 * np.clip((t - 2e-9) / 0.1e-9, 0, 1)] if en else [])
    names = ["time", "d4"] + (["v(en)"] if en else [])
    if en:  # a tuning run of the whole macro: eight phases 45 degrees apart and div8, ph0 over eight
        run = np.maximum(ph, 0)
        top = 0.3 if key in cfg.get("stuck", []) else 1.2
        for k in range(8):
            cols.append(top * (0.5 + 0.5 * np.tanh(8 * np.sin(ph - k * np.pi / 4))) * (ph > 0))
            names.append(f"v(ph{k})")
        div = 1.2 * (0.5 + 0.5 * np.tanh(8 * np.sin(run / 8))) * (ph > 0)
        cols.append(np.zeros_like(t) if key in cfg.get("nodiv", []) else div)
        names.append("v(div8)")
    with open(name, "w") as fh:
        fh.write("".join(f" {n:<15}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack(cols), fmt="% .8e", delimiter=" ", newline=" \n")
    if key in cfg.get("cut", []):
        text = open(name).read()
        open(name, "w").write(text[:-9])
code = None
for line in deck.splitlines():
    m = re.match(r"alterparam code=(\d+)", line)
    if m:
        code = int(m.group(1))
    m = re.match(r"tran \S+ ([0-9.eE+-]+)$", line)
    if m:
        ts = float(m.group(1))
    m = re.match(r"wrdata (band_sweep_\w+_\d+\.dat) d4", line)
    if m:   # a sweep point's record; omit and cut name it by its code, as band_CC.dat
        record(m.group(1), cfg["band"][code], ts, False, key=f"band_{code:02d}.dat")
    m = re.match(r"wrdata (tune_(\dp\d)\.dat) d4 v\(en\)", line)
    if m:
        record(m.group(1), cfg["tune"][m.group(2)], 40e-9, True)
print("stand-in ngspice: records written")
'''
FAKE_IVERILOG = "#!/bin/sh\n# stand-in for iverilog (tests/test_measure.py)\nwhile [ $# -gt 0 ]; do [ \"$1\" = -o ] && : > \"$2\"; shift; done\n"
FAKE_VVP = "#!/bin/sh\n# stand-in for vvp (tests/test_measure.py): the pick is $FAKE_PICK\necho \"code = $FAKE_PICK\"\n"


def band(name, f, tune, pick, omit=(), cut=(), stuck=(), nodiv=()):
    """Runs benches/band.py with the stand-ins: (exit code, {name: value}, output)."""
    bindir = os.path.join(HT, "fakebin")
    os.makedirs(bindir, exist_ok=True)
    for exe, text in (("ngspice", FAKE_NGSPICE.replace("PYTHON", sys.executable, 1)), ("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        p = os.path.join(bindir, exe)
        open(p, "w").write(text)
        os.chmod(p, 0o755)
    run = os.path.join(HT, "band_" + name)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    cfg = os.path.join(run, "fake.json")
    json.dump({"band": f, "tune": tune, "omit": list(omit), "cut": list(cut), "stuck": list(stuck),
               "nodiv": list(nodiv)}, open(cfg, "w"))
    env = dict(os.environ, PATH=bindir + os.pathsep + os.environ["PATH"], FAKE_BAND=cfg, FAKE_PICK=str(pick),
               SIGNOFF_DIR=run, SIGNOFF_HEADER="header.inc", SIGNOFF_NETLIST="netlist.spice", SIGNOFF_VDD=str(VDD),
               SIGNOFF_CORNER="typ", SIGNOFF_TEMP="27", SIGNOFF_PROCESS="tt")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "band.py")], capture_output=True,
                          text=True, env=env, cwd=ROOT)
    return done.returncode, figures(done.stdout), done.stdout + done.stderr


def test_band_script():
    s = [2.5] * 31
    s[4] = 3.6
    f = table(s, 1.45)
    tune = {"0p6": round(f[12] * 0.85, 6), "1p0": round(f[12] * 1.2, 6)}
    rc, g, out = band("good", f, tune, 12)
    nearest = min(range(32), key=lambda c: abs(f[c] - 1.0))
    want = {"cal_code": 12, "cal_freq_ghz": f[12], "max_step_pct": 3.6, "max_step_at_code": 4, "f_min_ghz": f[31],
            "f_max_ghz": f[0], "span": f[0] / f[31], "code_1ghz": nearest, "tune_down_pct": 15.0, "tune_up_pct": 20.0,
            "tune_down_div_ratio": 8.0, "tune_up_div_ratio": 8.0, "tune_down_phase_gap_pct": 0.0,
            "tune_up_phase_gap_pct": 0.0}
    bad = [n for n, v in want.items() if not near(g.get(n), v, 2e-4 * max(1.0, abs(v)))]
    check("band.py: the figures of a known table", rc == 0 and not bad,
          f"exit {rc}; " + (f"off: {', '.join(f'{n} {g.get(n)} ({want[n]:.5g})' for n in bad)}" if bad else
                             f"max step {g['max_step_pct']:.4f}% at {g['max_step_at_code']:.0f}, span {g['span']:.4f}, "
                             f"code_1ghz {g['code_1ghz']:.0f}, tuning -{g['tune_down_pct']:.3f}% +{g['tune_up_pct']:.3f}%"))
    tail = ("cal_code", "max_step_pct", "f_min_ghz", "span", "tune_down_pct", "tune_up_pct")
    for name, kw, before in (("a missing band record", {"omit": ["band_09.dat"]}, tail),
                             ("a band record cut mid-number", {"cut": ["band_07.dat"]}, tail),
                             ("a dead ring at code 5", {}, tail),
                             ("a dead ring at vsg 0.6 V (DR-10)", {}, ("tune_down_pct", "tune_up_pct"))):
        ff, tt = list(f), dict(tune)
        if "code 5" in name:
            ff[5] = 0
        if "vsg 0.6" in name:
            tt["0p6"] = 0
        rc, g, out = band("bad", ff, tt, 12, **kw)
        shown = [n for n in before if n in g]
        last = out.strip().splitlines()[-1] if out.strip() else ""
        check(f"band.py: {name} fails", rc != 0 and not shown,
              f"exit {rc}, {'printed ' + ' '.join(shown) if shown else 'none of its figures'}; {last[:80]}")
    # The tuning runs' phases and prescaler (issue "phases and div8 stop at the top of the tuning range"):
    # phases stuck under 0.3 V at vsg 1.0 V give a gap over 10%, and ph0 then has no edge for the ratio,
    # so the script fails; div8 that never rises gives no ratio, its reason and a non-zero exit, with the
    # other figures printed.
    rc, g, out = band("stuck", f, tune, 12, stuck=["tune_1p0.dat"])
    gap = g.get("tune_up_phase_gap_pct")
    check("band.py: phases stuck under 0.3 V at vsg 1.0 V give their gap and fail", rc != 0 and gap is not None
          and gap > 70 and near(g.get("tune_down_phase_gap_pct"), 0.0, 1e-3) and "tune_up_div_ratio" not in g
          and "ph0 has no edges" in out,
          f"exit {rc}, tune_up_phase_gap_pct {gap}, tune_down_phase_gap_pct {g.get('tune_down_phase_gap_pct')}")
    rc, g, out = band("nodiv", f, tune, 12, nodiv=["tune_1p0.dat"])
    check("band.py: div8 that never rises at vsg 1.0 V fails, its reason printed and the rest kept",
          rc != 0 and "tune_up_div_ratio" not in g and near(g.get("tune_down_div_ratio"), 8.0, 1e-3)
          and "cal_freq_ghz" in g and "div8 rose 0 times" in out,
          f"exit {rc}, tune_up_div_ratio {g.get('tune_up_div_ratio')}, tune_down_div_ratio {g.get('tune_down_div_ratio')}")


if __name__ == "__main__":
    os.makedirs(HT, exist_ok=True)
    warnings.filterwarnings("ignore", message="loadtxt: input contained no data")
    for test in (test_crossings, test_cycles, test_settle_steady, test_settle_factor_two, test_settle_tolerances,
                 test_settle_ten_cycles, test_settle_swing_floor, test_settle_dead, test_settle_start, test_phase,
                 test_phase_worst, test_phases_valid, test_path_delays, test_mean_between,
                 test_least_swing, test_read, test_fmt, test_band_figures, test_post_good, test_post_worst,
                 test_post_records, test_post_new, test_tb_summary,
                 test_band_script):
        try:
            test()
        except Exception as e:  # a test that breaks is a failed check, and the rest still run
            check(test.__name__, False, f"raised {type(e).__name__}: {e}")
    if counts["miss"]:
        print(f"{counts['miss']} known misses (MISS above), not counted as failed")
    print(f"{counts['pass']} passed, {counts['fail']} failed")
    sys.exit(1 if counts["fail"] else 0)
