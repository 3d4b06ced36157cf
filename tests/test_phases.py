#!/usr/bin/env python3
"""test_phases.py -- benches/phases_post.py (the eight-path bench's figures), tools/phases_stats.py
(their spread over a mismatch run) and tools/tune_mc.py (the tuning range's mismatch record), on synthetic
records and run folders with known answers.

Records are written as ngspice's wrdata writes them with wr_singlescale and wr_vecnames (a header line of
names, then columns), on a 1 ps grid: d1..d4 sines 45 degrees apart (period P = 0.8 ns, 0.35 V
amplitude), en rising through VDD/2 at 1.5 ns, the phases held at known levels until 2.0 ns and then
rail-to-rail, each rising a planted delay after its ring stage's crossing (ph0..ph3 after d1..d4 rising,
ph4..ph7 after d1..d4 falling), the inner nodes s1_k and s2_k sines of known middle and peak-to-peak, and
idd a known current. The window's length and start come from the post script's own N (whole periods of
d1) and AFTER_EN (the earliest start after en's 50% rise), imported from it, so that the cases placed in,
at and beyond the window's edges follow them. The post script runs as a script through subprocess; so
does the stats tool, on mismatch runs laid out as signoff writes them: RUN/spec/phases/NAME/command.log
(and post.log, read where there is no command.log). Every input is made at run time under
build/ht_phases/. One process, one core.

Run from anywhere; prints a PASS or FAIL line a check and closes with "N passed, N failed" (exit 1 if any
failed).
"""
import os
import shutil
import subprocess
import sys

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HT = os.path.join(ROOT, "build", "ht_phases")
POST = os.path.join(ROOT, "benches", "phases_post.py")
STATS = os.path.join(ROOT, "tools", "phases_stats.py")
TUNE_MC = os.path.join(ROOT, "tools", "tune_mc.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phases_post  # noqa: E402  (its main runs only as a script)
import wave  # noqa: E402

VDD = 1.2
P, T0, T_EN, T_RUN, T_END, DT = 0.8e-9, 0.2305e-9, 1.5e-9, 2.0e-9, 14.2e-9, 1e-12
N = phases_post.N              # whole periods of d1 in the window
AFTER_EN = phases_post.AFTER_EN  # the window starts this long after en's 50% rise at the earliest
DEG_PER_PS = 360 / 800          # degrees of P a picosecond
HELD_PH = [0.02 + 0.05 * k for k in range(8)]
HELD_S1 = [0.30 + 0.01 * k for k in range(8)]
HELD_S2 = [0.90 - 0.01 * k if k != 5 else 0.65 for k in range(8)]     # s2_5 sits 50 mV off mid-rail
MID_S1 = [0.60 + 0.01 * (k - 3) for k in range(8)]
PP_S1 = [0.50 + 0.02 * k for k in range(8)]
MID_S2 = [0.62 - 0.005 * k for k in range(8)]
PP_S2 = [1.00 - 0.03 * k for k in range(8)]
FIGURES = ["f_ghz"] + [f"path_delay_ps_ph{k}" for k in range(8)] + [
    "path_delay_mean_ps", "path_delay_spread_ps", "path_delay_sigma_ps"] + [f"spacing_deg_{k}" for k in range(8)] + [
    "phase_err_deg", "out_low_v", "out_high_v", "s1_low_v", "s1_high_v", "s1_pp_min_v", "s2_low_v", "s2_high_v",
    "s2_pp_min_v"] + [f"held_ph{k}_v" for k in range(8)] + ["held_inner_mid_v", "idd_ua", "idd_held_ua"]
NAMES = ["time", "d1", "d2", "d3", "d4"] + [f"v(ph{k})" for k in range(8)] + ["v(en)", "idd"] + \
    [f"s1_{k}" for k in range(8)] + [f"s2_{k}" for k in range(8)]
counts = {"pass": 0, "fail": 0}


def check(name, ok, detail=""):
    kind = "pass" if ok else "fail"
    counts[kind] += 1
    print(f"{kind.upper()} {name}: {detail}", flush=True)


def near(a, b, tol):
    return a is not None and abs(a - b) <= tol


# ---------------------------------------------------------------------------------------------------------
# Synthetic records

def first_window_cycle(t_end=T_END):
    """Index j of the window's first d1 period (d1 rises at T0 + j P): the last N whole periods that start
    after en + AFTER_EN and end a period before the record's end."""
    j = int(np.floor((t_end - T0) / P)) - N - 1
    assert T0 + j * P > T_EN + AFTER_EN, "the record is too short for a window"
    return j


def shortest_end():
    """The end of the shortest record that holds a window: N whole periods from d1's first rise after
    en + AFTER_EN, and one more period after them."""
    j = int(np.floor((T_EN + AFTER_EN - T0) / P)) + 1
    assert first_window_cycle(T0 + (j + N + 1.25) * P) == j
    return T0 + (j + N + 1) * P


def square(t, rises, half, vdd, tau=15e-12):
    """Rail-to-rail logic signal: through vdd/2 rising at each time of rises and falling half later."""
    s = np.full_like(t, -1.0)
    for r in rises:
        s += np.tanh((t - r) / tau) - np.tanh((t - r - half) / tau)
    return vdd / 2 * (1 + s)


def edge(k, j, delay, reverse=False):
    """Time of phase k's rising edge in cycle j: its stage's crossing plus the planted delay (s)."""
    stage, half = k % 4 + 1, (0.5 if k >= 4 else 0.0)
    return T0 + (-1 if reverse else 1) * (stage - 1) * P / 8 + (j + half) * P + delay(k, j)


def make(path, delay=lambda k, j: 300e-12, t_end=T_END, vdd=VDD, reverse=False, levels=None, missing=(),
         stuck=None, en=True, drop=None, order=None, idd_run=lambda t: 1.2e-3 + 0.3e-3 * np.sin(16 * np.pi * (t - T0) / P)):
    """Writes a phases.dat record. delay(k, j): phase k's delay (s) in cycle j; reverse: the ring runs the
    other way (stage k crosses (k - 1) / 8 of a period before stage 1, so the phases come ph0, ph7, ph6 ...);
    levels: {k: (low, high)} of a phase after T_RUN; missing: (phase, cycle) edges left out; stuck: a phase
    with no edge; en: whether en rises; drop: a column left out; order: the columns' order (names)."""
    t = DT * np.arange(int(round(t_end / DT)) + 1)
    n = int(t_end / P) + 2
    sign = -1 if reverse else 1
    cols = {"time": t}
    for k in range(1, 5):
        cols[f"d{k}"] = 0.35 * np.sin(2 * np.pi * (t - T0 - sign * (k - 1) * P / 8) / P)
    for k in range(8):
        rises = [edge(k, j, delay, reverse) for j in range(-1, n) if (k, j) not in missing]
        rises = [r for r in rises if r > T_RUN] if k != stuck else []
        x = square(t, rises, P / 2, vdd)
        if levels and k in levels:
            lo, hi = levels[k]
            x = lo + (hi - lo) * x / vdd
        cols[f"v(ph{k})"] = np.where(t < T_RUN, HELD_PH[k], x)
    cols["v(en)"] = vdd * np.clip((t - (T_EN - 0.05e-9)) / 0.1e-9, 0, 1) if en else np.zeros_like(t)
    cols["idd"] = np.where(t < T_RUN, 50e-6 + 10e-6 * t / 1e-9, idd_run(t))
    for k in range(8):
        ph = 2 * np.pi * (t - T0 - k * P / 8) / P
        cols[f"s1_{k}"] = np.where(t < T_RUN, HELD_S1[k], MID_S1[k] + PP_S1[k] / 2 * np.sin(ph))
        cols[f"s2_{k}"] = np.where(t < T_RUN, HELD_S2[k], MID_S2[k] + PP_S2[k] / 2 * np.sin(ph))
    names = [nm for nm in (order or NAMES) if nm != drop]
    data = np.column_stack([cols[nm] for nm in names])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("".join(f" {nm:<15}" for nm in names) + "\n")
        np.savetxt(f, data, fmt="% .8e", delimiter=" ", newline=" \n")


figures = wave.figures   # {name: value} of a script's "name = number" lines


def reason(out, name):
    """The script's "name: no value (...)" line for a figure, or None."""
    lines = [ln for ln in out.splitlines() if ln.startswith(name + ": no value (")]
    return lines[0] if lines else None


def run_dir(name):
    d = os.path.join(HT, name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    return d


def post(folder, vdd=VDD, by_env=False):
    """Runs phases_post.py on folder: (exit code, {name: value}, output)."""
    env = dict(os.environ, SIGNOFF_VDD=str(vdd))
    args = [sys.executable, POST]
    if by_env:
        env["SIGNOFF_DIR"] = folder
    else:
        args.append(folder)
    done = subprocess.run(args, capture_output=True, text=True, env=env, cwd=ROOT)
    return done.returncode, figures(done.stdout), done.stdout + done.stderr


def record(name, **kw):
    d = run_dir(name)
    make(os.path.join(d, "phases.dat"), **kw)
    return post(d)


def show(figs, *names):
    return ", ".join(f"{n} {figs[n]:.6g}" if n in figs else f"{n} none" for n in names)


def expected_spacings(delay, j0):
    """The mean signed spacings (deg) and the per-cycle worst over the window's ph0 cycles j0 .. j0 + N - 1,
    from the planted edge times alone: cycle j's period is ph0's edge in cycle j + 1 less its edge in cycle j."""
    s = []
    for j in range(j0, j0 + N):
        ts = [edge(k, j, delay) for k in range(8)] + [edge(0, j + 1, delay)]
        per = ts[8] - ts[0]
        s.append([(ts[k + 1] - ts[k]) / per * 360 - 45 for k in range(8)])
    s = np.array(s)
    return s.mean(axis=0), float(np.max(np.abs(s)))


# ---------------------------------------------------------------------------------------------------------
# phases_post.py on good records

def test_known():
    j0 = first_window_cycle()
    rc, g, out = record("known")
    check("post: a known record exits 0 and prints every figure", rc == 0 and all(n in g for n in FIGURES),
          f"exit {rc}; missing {[n for n in FIGURES if n not in g]}" + ("" if rc == 0 else "; " + out[-300:]))
    extra = [n for n in g if n not in FIGURES + ["valid_ns"]]
    check("post: prints no figure but the bench's", not extra, f"others: {extra}")
    check("post: f_ghz of a 0.8 ns input is 1.25", near(g.get("f_ghz"), 1.25, 1e-5), show(g, "f_ghz"))
    paths = [f"path_delay_ps_ph{k}" for k in range(8)]
    check("post: every path 300 ps, spread and sigma 0",
          all(near(g.get(n), 300.0, 0.02) for n in paths + ["path_delay_mean_ps"])
          and near(g.get("path_delay_spread_ps"), 0.0, 0.02) and near(g.get("path_delay_sigma_ps"), 0.0, 0.02),
          show(g, *paths, "path_delay_spread_ps", "path_delay_sigma_ps"))
    sp = [f"spacing_deg_{k}" for k in range(8)]
    check("post: spacings and phase_err_deg 0 on phases 45 degrees apart",
          all(near(g.get(n), 0.0, 0.01) for n in sp + ["phase_err_deg"]), show(g, *sp, "phase_err_deg"))
    check("post: out_low_v 0 and out_high_v VDD on rail-to-rail phases",
          near(g.get("out_low_v"), 0.0, 1e-4) and near(g.get("out_high_v"), VDD, 1e-4), show(g, "out_low_v", "out_high_v"))
    want = {"s1_low_v": max(m - a / 2 for m, a in zip(MID_S1, PP_S1)),
            "s1_high_v": min(m + a / 2 for m, a in zip(MID_S1, PP_S1)), "s1_pp_min_v": min(PP_S1),
            "s2_low_v": max(m - a / 2 for m, a in zip(MID_S2, PP_S2)),
            "s2_high_v": min(m + a / 2 for m, a in zip(MID_S2, PP_S2)), "s2_pp_min_v": min(PP_S2)}
    bad = [n for n, v in want.items() if not near(g.get(n), v, 2e-4)]
    check("post: inner nodes' highest minimum, lowest maximum and least peak-to-peak", not bad,
          f"off: {[(n, g.get(n), round(want[n], 4)) for n in bad]}" if bad else show(g, *want))
    bad = [k for k in range(8) if not near(g.get(f"held_ph{k}_v"), HELD_PH[k], 1e-6)]
    check("post: each phase's held level", not bad, show(g, *[f"held_ph{k}_v" for k in range(8)]))
    check("post: held_inner_mid_v is s2_5's 50 mV", near(g.get("held_inner_mid_v"), 0.05, 1e-6), show(g, "held_inner_mid_v"))
    # a ripple of eight per period averages out over whole periods; the held current ramps 50 uA + 10 uA/ns,
    # its window 0.9 to 1.4 ns
    check("post: idd_ua 1200 over the window", near(g.get("idd_ua"), 1200.0, 0.05), show(g, "idd_ua"))
    check("post: idd_held_ua 61.5 over 0.6 to 0.1 ns before en", near(g.get("idd_held_ua"), 61.5, 1e-4),
          show(g, "idd_held_ua"))
    # valid from ph0's first edge after the phases start (2.0 ns): cycle 2, T0 + 2P + 300 ps
    v = T0 + 2 * P + 300e-12 - T_EN
    check("post: valid_ns from ph0's first edge after the phases start", near(g.get("valid_ns"), v * 1e9, 1e-4),
          show(g, "valid_ns") + f" ({v * 1e9:.4f})")
    # the window the cases below are placed by: the last N whole periods of d1 that start after en + AFTER_EN
    # and end at least a period before the record's end
    assert T_EN + AFTER_EN < T0 + j0 * P and T0 + (j0 + N + 1) * P <= T_END < T0 + (j0 + N + 2) * P
    # the same record from $SIGNOFF_DIR gives the same output
    d = os.path.join(HT, "known")
    rc2, g2, out2 = post(d, by_env=True)
    check("post: the run folder from SIGNOFF_DIR gives the same figures", rc2 == 0 and g2 == g, f"exit {rc2}")


def test_paths_and_spacings():
    j0 = first_window_cycle()
    dl = [300, 310, 295, 305, 320, 290, 300, 312]
    for name, ps in (("mixed", dl), ("mixed, reversed", dl[::-1])):
        rc, g, out = record("paths", delay=lambda k, j: ps[k] * 1e-12)
        got = [g.get(f"path_delay_ps_ph{k}") for k in range(8)]
        ok = all(near(a, b, 0.02) for a, b in zip(got, ps)) and near(g.get("path_delay_mean_ps"), np.mean(ps), 0.02) \
            and near(g.get("path_delay_spread_ps"), 30.0, 0.02) \
            and near(g.get("path_delay_sigma_ps"), float(np.std(ps, ddof=1)), 0.02)
        check(f"post: planted path delays ({name})", ok, show(g, *[f"path_delay_ps_ph{k}" for k in range(8)],
                                                               "path_delay_sigma_ps"))
        want, worst = expected_spacings(lambda k, j: ps[k] * 1e-12, j0)
        got = np.array([g.get(f"spacing_deg_{k}", np.nan) for k in range(8)])
        check(f"post: spacings of planted delays ({name}), (d_k+1 - d_k) * 0.45 deg/ps",
              np.all(np.abs(got - want) < 0.01), f"got {np.round(got, 3)}, want {np.round(want, 3)}")
        check(f"post: the printed spacings ({name}) add up to 0", abs(np.sum(got)) < 1e-4, f"sum {np.sum(got):.2e}")
        check(f"post: phase_err_deg of planted delays ({name}) is 13.5", near(g.get("phase_err_deg"), worst, 0.01)
              and near(worst, 13.5, 1e-9), show(g, "phase_err_deg"))
        check(f"post: spacings over 6 degrees give no valid_ns ({name}), its reason, and exit 0",
              rc == 0 and "valid_ns" not in g and reason(out, "valid_ns") is not None,
              f"exit {rc}; {reason(out, 'valid_ns')}")
    # one phase late or early, in both positions of the ring: the error's sign and place follow
    for k, ps, want in ((3, 5, {2: 2.25, 3: -2.25}), (3, -5, {2: -2.25, 3: 2.25}), (5, 5, {4: 2.25, 5: -2.25}),
                        (0, 5, {7: 2.25, 0: -2.25}), (7, 5, {6: 2.25, 7: -2.25})):
        rc, g, out = record("one", delay=lambda kk, j: (300 + (ps if kk == k else 0)) * 1e-12)
        got = [g.get(f"spacing_deg_{i}") for i in range(8)]
        ok = all(near(got[i], want.get(i, 0.0), 0.01) for i in range(8)) and near(g.get("phase_err_deg"), 2.25, 0.01) \
            and near(g.get(f"path_delay_ps_ph{k}"), 300 + ps, 0.02) and rc == 0
        check(f"post: ph{k} {abs(ps)} ps {'late' if ps > 0 else 'early'} gives spacings "
              + ", ".join(f"{i}: {v:+.2f}" for i, v in sorted(want.items())),
              ok, f"exit {rc}; " + " ".join(f"{x:+.3f}" if x is not None else "none" for x in got)
              + f"; phase_err {g.get('phase_err_deg')}")


def test_window():
    """A late edge in one cycle: the mean spacing and ph6's path take 1/N of it, phase_err_deg all of it,
    only in the window's cycles (j0 .. j0 + N - 1); the cycles just before and just after the window give
    no error."""
    j0 = first_window_cycle()
    for j, inside in ((j0, True), (j0 + N - 1, True), (j0 - 1, False), (j0 + N, False)):
        late = {(6, j): 20e-12}
        rc, g, out = record("cycle", delay=lambda k, c: 300e-12 + late.get((k, c), 0.0))
        want5, want6, err = (9 / N, -9 / N, 9.0) if inside else (0.0, 0.0, 0.0)    # 20 ps = 9 deg of P
        ok = near(g.get("spacing_deg_5"), want5, 0.01) and near(g.get("spacing_deg_6"), want6, 0.01) \
            and near(g.get("phase_err_deg"), err, 0.01) \
            and near(g.get("path_delay_ps_ph6"), 300 + (20 / N if inside else 0), 0.02)
        check(f"post: ph6 20 ps late in cycle {j} ({'inside' if inside else 'outside'} the window)", ok,
              show(g, "spacing_deg_5", "spacing_deg_6", "phase_err_deg", "path_delay_ps_ph6"))


def test_orders():
    # the columns in another order give the same figures
    base = os.path.join(HT, "known")
    if not os.path.exists(os.path.join(base, "phases.dat")):
        make(os.path.join(run_dir("known"), "phases.dat"))
    _, g0, _ = post(base)
    rng = np.random.default_rng(7)
    order = ["time"] + list(rng.permutation(NAMES[1:]))
    rc, g, out = record("permuted", order=order)
    check("post: the columns in another order give the same figures", rc == 0 and g == g0 and len(g) > 40,
          f"exit {rc}; {sum(1 for n in g if g[n] != g0.get(n))} figures differ")
    # the ring running the other way: the phases come ph0, ph7, ph6 ..., so each phase's next edge after
    # the previous one's lies seven eighths of a period later and the chain of a window cycle runs past the
    # record's end: no spacing nor phase_err_deg (their reasons), exit non-zero; the paths still read
    rc, g, out = record("reverse", reverse=True)
    names = [f"spacing_deg_{k}" for k in range(8)] + ["phase_err_deg"]
    shown = [n for n in names if n in g]
    ok = rc != 0 and not shown and all(reason(out, n) for n in names) \
        and all(near(g.get(f"path_delay_ps_ph{k}"), 300.0, 0.02) for k in range(8))
    check("post: a ring running the other way gives no spacing figure, never a pass", ok,
          f"exit {rc}; printed {shown}; {reason(out, 'phase_err_deg')}; {show(g, 'path_delay_mean_ps')}")


def test_levels():
    rc, g, out = record("levels", levels={2: (0.05, 1.19), 6: (0.01, 1.12), 4: (0.03, 1.15)})
    check("post: out_low_v is the highest low (ph2 0.05 V), out_high_v the lowest high (ph6 1.12 V)",
          near(g.get("out_low_v"), 0.05, 1e-4) and near(g.get("out_high_v"), 1.12, 1e-4),
          show(g, "out_low_v", "out_high_v"))
    # another supply: VDD/2 from SIGNOFF_VDD, for the edges and for held_inner_mid_v (s2_5 0.10 V off 0.55)
    d = run_dir("vdd11")
    make(os.path.join(d, "phases.dat"), vdd=1.1)
    rc, g, out = post(d, vdd=1.1)
    check("post: a 1.1 V record read with SIGNOFF_VDD=1.1", rc == 0 and near(g.get("held_inner_mid_v"), 0.10, 1e-6)
          and near(g.get("out_high_v"), 1.1, 1e-4) and near(g.get("path_delay_mean_ps"), 300.0, 0.02),
          f"exit {rc}; {show(g, 'held_inner_mid_v', 'out_high_v', 'path_delay_mean_ps')}")
    # a supply current that ramps through the window gives the value at the window's middle
    j0 = first_window_cycle()
    mid = T0 + (j0 + N / 2) * P
    rc, g, out = record("ramp", idd_run=lambda t: 1e-3 + 0.1e-3 * (t - mid) / 1e-9)
    check("post: idd_ua of a ramp is its value at the window's middle", near(g.get("idd_ua"), 1000.0, 0.01),
          show(g, "idd_ua"))


def test_missed_edge():
    """A runt: ph3 misses its edge in one window cycle (the middle one). Its stage's crossing pairs with the
    next edge, a period late, so ph3's path reads P / N long (mean over the window's N crossings); in that
    cycle the chain of edges runs a period late from ph3 on, so spacing 2 is +360 deg and spacing 7
    -360 deg (means +360 / N and -360 / N over the window's N cycles)."""
    j0 = first_window_cycle()
    rc, g, out = record("runt", missing=[(3, j0 + N // 2)])
    ok = near(g.get("path_delay_ps_ph3"), 300.0 + P / 1e-12 / N, 0.05) \
        and near(g.get("spacing_deg_2"), 360.0 / N, 0.01) and near(g.get("spacing_deg_7"), -360.0 / N, 0.01) \
        and near(g.get("phase_err_deg"), 360.0, 0.05)
    check("post: ph3 missing an edge in the window reads as a large error, never a pass", ok,
          show(g, "path_delay_ps_ph3", "spacing_deg_2", "spacing_deg_7", "phase_err_deg"))


def test_garbled():
    d = run_dir("good_text")
    make(os.path.join(d, "phases.dat"))
    good = open(os.path.join(d, "phases.dat")).read()
    lines = good.splitlines(keepends=True)
    mid = len(lines) // 2

    def field(line, i, text):
        f = line.split()
        f[i] = text
        return "".join(f"{x:>15} " for x in f) + "\n"
    cases = {
        "a folder with no phases.dat": None,
        "an empty record": "",
        "a last line cut mid-number": good[:-9],
        "a NaN in s2_3": "".join(lines[:mid]) + field(lines[mid], NAMES.index("s2_3"), "nan") + "".join(lines[mid + 1:]),
        "a non-number": "".join(lines[:mid]) + lines[mid].replace("e", "x", 2) + "".join(lines[mid + 1:]),
        "a header missing a name": lines[0].replace(" s1_4 ", " ", 1) + "".join(lines[1:]),
    }
    for name, text in cases.items():
        dd = run_dir("bad")
        if text is not None:
            open(os.path.join(dd, "phases.dat"), "w").write(text)
        rc, g, out = post(dd)
        check(f"post: {name} prints \"no value\" and no figure, exit 1", rc == 1 and not g and "no value" in out,
              f"exit {rc}, {len(g)} figures; {out.strip().splitlines()[-1][:100] if out.strip() else ''}")
    for name, kw in (("a missing column (s1_4)", {"drop": "s1_4"}), ("en never rising", {"en": False})):
        rc, g, out = record("bad", **kw)
        check(f"post: {name} prints \"no value\" and no figure, exit 1", rc == 1 and not g and "no value" in out,
              f"exit {rc}, {len(g)} figures; {out.strip().splitlines()[-1][:100] if out.strip() else ''}")
    # too few periods: a record a quarter period shorter than the shortest that holds a window (N periods
    # after en + AFTER_EN that end a period early); the held figures still print, every window figure gives
    # its reason. A quarter period longer, every figure prints: the short case sits at the window's edge.
    rc, g, out = record("long_enough", t_end=shortest_end() + P / 4)
    check("post: the shortest record that holds a window gives every figure, exit 0",
          rc == 0 and all(n in g for n in FIGURES),
          f"exit {rc}; missing {[n for n in FIGURES if n not in g]}")
    rc, g, out = record("short", t_end=shortest_end() - P / 4)
    win = [n for n in FIGURES if not n.startswith("held") and n != "idd_held_ua"]
    shown = [n for n in win if n in g]
    why = [n for n in win if reason(out, n) is None]
    check("post: too few periods give no window figure, each its reason, exit non-zero",
          rc != 0 and not shown and not why and "held_ph0_v" in g and "idd_held_ua" in g,
          f"exit {rc}; printed {shown}, no reason for {why}; {reason(out, 'f_ghz')}")
    # a phase with no edges: no path delay, spacing nor phase_err_deg; their reasons; exit non-zero
    rc, g, out = record("stuck", stuck=5)
    names = [f"path_delay_ps_ph{k}" for k in range(8)] + [f"spacing_deg_{k}" for k in range(8)] + ["phase_err_deg"]
    shown = [n for n in names if n in g]
    why = [n for n in names if reason(out, n) is None]
    check("post: ph5 with no edges gives no path delay, spacing nor phase_err_deg, exit non-zero",
          rc != 0 and not shown and not why and "no value for:" in out,
          f"exit {rc}; printed {shown}, no reason for {why}; {reason(out, 'phase_err_deg')}")


# ---------------------------------------------------------------------------------------------------------
# phases_stats.py

def stats(*runs):
    done = subprocess.run([sys.executable, STATS, *runs], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, figures(done.stdout), done.stdout + done.stderr


def run_folder(run, name):
    """Where signoff sim ... phases --out RUN puts run NAME's log: RUN/spec/phases/NAME."""
    return os.path.join(run, "spec", "phases", name)


def write_log(folder, figs, extra="", log="command.log"):
    os.makedirs(folder, exist_ok=True)
    text = "".join(f"{n} = {v:.6g}\n" for n, v in figs.items()) + extra
    open(os.path.join(folder, log), "w").write(text)


def sample(r, e, err, sigma):
    """Run r's figures: spacing_deg_k = m_k + e s_k (s_k alternating +1, -1: the spacings still add up to 0)."""
    m = [0.5, -0.5, 0.0, 0.0, 1.5, -1.5, 0.0, 0.0]
    figs = {n: 1.0 for n in FIGURES}
    for k in range(8):
        figs[f"spacing_deg_{k}"] = m[k] + e * (1 if k % 2 == 0 else -1)
    figs["phase_err_deg"] = err
    figs["path_delay_sigma_ps"] = sigma
    figs["f_ghz"] = 1.25 + 0.01 * r
    return figs


def test_stats():
    run = run_dir("stats_mc")
    es, errs, sig = [1.0, -1.0, 2.0, -2.0], [2.0, 4.5, 6.5, 3.0], [3.0, 4.0, 5.0, 6.0]
    for r in range(4):
        folder = run_folder(run, f"typ_sample_{r}")
        write_log(folder, sample(r, es[r], errs[r], sig[r]),
                  "valid_ns: no value (the record's last whole cycle is not valid)\n" if r == 2 else "valid_ns = 0.7\n")
        # beside command.log, a post.log that would fail the run and a log that is none of LOGS: neither read
        write_log(folder, {"phase_err_deg": 99.0}, "spacing_deg_0: no value (a stale post.log)\n", log="post.log")
        open(os.path.join(folder, "run.log"), "w").write("Note: ngspice's own output\nno value here is the post's\n")
    rc, g, out = stats(run)
    want = {"spacing_sigma_deg": np.sqrt(10 / 3), "spacing_mean_worst_deg": 1.5, "spacing_worst_deg": 3.5,
            "phase_err_worst_deg": 6.5, "phase_err_mean_deg": 4.0, "path_sigma_ps": 4.5, "runs_over_4_deg": 2,
            "runs_over_6_deg": 1}
    bad = [n for n, v in want.items() if not near(g.get(n), v, 1e-4)]
    check("stats: four runs of known spread from command.log (a valid_ns with no value fails none; a post.log "
          "beside it is not read)", rc == 0 and not bad
          and "4 runs with figures, 0 without" in out,
          f"exit {rc}; " + (f"off: {[(n, g.get(n), want[n]) for n in bad]}" if bad else show(g, *want)))
    # the same runs, their figures in post.log alone (no command.log): read from there
    run2 = run_dir("stats_postlog")
    for r in range(4):
        write_log(run_folder(run2, f"typ_sample_{r}"), sample(r, es[r], errs[r], sig[r]),
                  "valid_ns: no value (the record's last whole cycle is not valid)\n" if r == 2 else "valid_ns = 0.7\n",
                  log="post.log")
    rc, g2, out = stats(run2)
    check("stats: figures read from post.log where there is no command.log",
          rc == 0 and g2 == g and "4 runs with figures, 0 without" in out, f"exit {rc}")
    # a failed run: its log has a figure with no value; the run is listed and the script exits non-zero
    for name, text in (("a figure with no value", "phase_err_deg: no value (only 7 whole ph0 cycles)\n"),
                       ("a record that could not be read", None), ("a log with no figures", "")):
        bad_run = run_dir("stats_bad")
        for r in range(3):
            write_log(run_folder(bad_run, f"typ_sample_{r}"), sample(r, es[r], errs[r], sig[r]))
        folder = run_folder(bad_run, "typ_sample_3")
        if text is None:
            write_log(folder, {}, "no value: the record cannot be read (NoValue: phases.dat: the last line is cut)\n")
        elif text:
            figs = sample(3, es[3], errs[3], sig[3])
            del figs["phase_err_deg"]
            write_log(folder, figs, text + "no value for: phase_err_deg\n")
        else:
            write_log(folder, {})
        rc, g, out = stats(bad_run)
        check(f"stats: {name} fails the run, listed, exit non-zero, no summary",
              rc != 0 and "3 runs with figures, 1 without" in out and "typ_sample_3" in out
              and "spacing_sigma_deg" not in g, f"exit {rc}; {out.strip().splitlines()[-1][:100]}")
    # a run folder holding no run, beside a good one: exit non-zero
    empty = run_dir("stats_empty")
    rc, g, out = stats(run, empty)
    check("stats: a RUN with no run folder exits non-zero", rc != 0 and "no run folder" in out,
          f"exit {rc}; {out.strip().splitlines()[-1][:100]}")
    # good logs, but none where signoff puts a run (RUN/spec/phases/NAME): no run folder either
    astray = run_dir("stats_astray")
    for where in (("typ_sample_0",), ("spec", "typ_sample_1"), ("spec", "phases"),
                  ("spec", "phases", "mc", "typ_sample_2")):
        write_log(os.path.join(astray, *where), sample(0, 0.0, 2.0, 3.0))
    rc, g, out = stats(astray)
    check("stats: logs outside RUN/spec/phases/NAME are no run, exit non-zero", rc != 0 and "no run folder" in out
          and "runs with figures" not in out, f"exit {rc}; {out.strip().splitlines()[-1][:100]}")
    # a single nominal run: the table, the reason for no spread, exit 0
    one = run_dir("stats_one")
    write_log(run_folder(one, "typ"), sample(0, 0.0, 2.0, 3.0))
    rc, g, out = stats(one)
    check("stats: a single run prints the table, says a spread needs a mismatch run, and exits 0",
          rc == 0 and "a spread needs a mismatch run" in out and "spacing_sigma_deg" not in g
          and any(ln.startswith("phase_err_deg ") for ln in out.splitlines()), f"exit {rc}")


# tune_mc.py (make tune_mc): tb_vco mismatch runs at the ends of the tuning range, RUN/spec/tb_vco/NAME/post.log

def tb_folder(run, name):
    return os.path.join(run, "spec", "tb_vco", name)


def test_tune_mc():
    run = run_dir("tune_mc")
    base = "slow_cold_bcs_code_12.0_vsg_1.0"
    write_log(tb_folder(run, base), {"div_ratio": 8.0, "phase_gap_pct": 0.0, "swing_min_mv": 355.0, "f_ghz": 1.25},
              log="post.log")
    for k in range(1, 4):
        write_log(tb_folder(run, f"{base}_sample_{k}"), {"div_ratio": 8.0001, "phase_gap_pct": 2.0 * k,
                                                         "swing_min_mv": 350.0 - k, "f_ghz": 1.25 + 0.001 * k},
                  log="post.log")
    done = subprocess.run([sys.executable, TUNE_MC, run], capture_output=True, text=True, cwd=ROOT)
    row = [ln for ln in done.stdout.splitlines() if ln.startswith(f"| {base} |")]
    check("tune_mc: three good samples give 3 of 3 dividing, worst gap 6.00, least swing 347.0, exit 0",
          done.returncode == 0 and row and "| 3 of 3 | 6.00 | 0 | 347.0 |" in row[0],
          f"exit {done.returncode}; {row[0] if row else done.stdout[-200:]}")
    # a sample whose div8 never rose and one 40% short of the rails: both listed, exit 1
    write_log(tb_folder(run, f"{base}_sample_4"), {"phase_gap_pct": 66.0, "swing_min_mv": 310.0, "f_ghz": 1.249},
              extra="div_ratio: no value (div8 rose 0 times)\n", log="post.log")
    write_log(tb_folder(run, f"{base}_sample_5"), {"div_ratio": 8.0, "phase_gap_pct": 40.0, "swing_min_mv": 320.0,
                                                   "f_ghz": 1.249}, log="post.log")
    done = subprocess.run([sys.executable, TUNE_MC, run], capture_output=True, text=True, cwd=ROOT)
    row = [ln for ln in done.stdout.splitlines() if ln.startswith(f"| {base} |")]
    check("tune_mc: a sample with no div_ratio and one 40% short are counted, listed, and exit non-zero",
          done.returncode != 0 and row and "| 4 of 5 | 66.00 | 2 |" in row[0]
          and "sample_4: div_ratio: no value (div8 rose 0 times)" in done.stdout
          and "sample_5: phase_gap_pct = 40.0" in done.stdout,
          f"exit {done.returncode}; {row[0] if row else done.stdout[-200:]}")
    empty = run_dir("tune_mc_empty")
    done = subprocess.run([sys.executable, TUNE_MC, empty], capture_output=True, text=True, cwd=ROOT)
    check("tune_mc: a folder with no tb_vco run exits non-zero", done.returncode != 0, f"exit {done.returncode}")


if __name__ == "__main__":
    os.makedirs(HT, exist_ok=True)
    for test in (test_known, test_paths_and_spacings, test_window, test_orders, test_levels, test_missed_edge,
                 test_garbled, test_stats, test_tune_mc):
        try:
            test()
        except Exception as e:  # a test that breaks is a failed check, and the rest still run
            check(test.__name__, False, f"raised {type(e).__name__}: {e}")
    print(f"{counts['pass']} passed, {counts['fail']} failed")
    sys.exit(1 if counts["fail"] else 0)
