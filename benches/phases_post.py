"""Figures of the eight-path bench (the phases block: four differential-to-CMOS buffers, each with paths A
and B, driving ph0..ph7, and the two rings of resistors that average the paths' inner nodes s1_0..s1_7 and
s2_0..s2_7), read from phases.dat in $SIGNOFF_DIR (or the folder given as the first argument); the supply
is $SIGNOFF_VDD (default 1.2 V). Columns are read by name: time d1 d2 d3 d4 v(ph0)..v(ph7) v(en) idd
s1_0..s1_7 s2_0..s2_7 (idd the block's supply current in A, positive).

The window: the last N = 4 whole periods of the input d1 (from one rising zero crossing to the fourth
after it) that start after en's 50% rise + 2 ns and end at least one period (the window's mean period)
before the record's end. The held window: 0.6 ns to 0.1 ns before en's 50% rise. Prints, as
"name = number":
  f_ghz             the input frequency: N over the window's length
  path_delay_ps_ph0 .. path_delay_ps_ph7
                    each path's delay from its ring stage's differential zero crossing in the stage's
                    direction (wave.PHASE_SOURCE: ph0..ph3 after d1..d4 rising, ph4..ph7 after d1..d4
                    falling) to its phase's next rising VDD/2 crossing, the mean over the stage's N
                    crossings in the window (a missing phase edge pairs the crossing with the next one, a
                    period longer, as wave.path_delays does)
  path_delay_mean_ps, path_delay_spread_ps, path_delay_sigma_ps
                    the eight delays' mean, greatest minus least, and sample standard deviation
  spacing_deg_0 .. spacing_deg_7
                    the signed spacing error of phase k to phase k + 1 (spacing_deg_7: ph7 to the next
                    ph0), (t_k+1 - t_k) / period * 360 - 45, the mean over the N whole ph0 cycles that
                    start in the window; each phase's edge is its first rising VDD/2 crossing after the
                    previous phase's and the period is that ph0 cycle's own (as wave.spacing_errors). The
                    eight add up to 0 in every cycle; a sum off 0 by more than 1e-6 deg gives no value.
  phase_err_deg     the largest |spacing - 45 deg| of any of those 8 cycles (wave.spacing_errors, the
                    per-cycle worst of wave.phase_error_deg, over this window)
  out_low_v, out_high_v
                    the highest minimum and the lowest maximum of any of the eight phases over the window
  s1_low_v, s1_high_v, s1_pp_min_v (and s2_...)
                    the highest minimum, the lowest maximum and the least peak-to-peak (maximum - minimum)
                    of the eight s1 (s2) nodes over the window
  held_ph0_v .. held_ph7_v
                    each phase's time-weighted mean level over the held window
  held_inner_mid_v  the least |mean level - VDD/2| of any of the sixteen s1 and s2 nodes over the held
                    window
  idd_ua            the supply current's time-weighted mean over the window, in uA
  idd_held_ua       the same over the held window
  valid_ns          en's 50% rise to wave.phases_valid's time (the first ph0 cycle from which every cycle
                    has its eight spacings within 6 deg of 45); a record, read by no row: where it has no
                    value its reason is printed ("valid_ns: no value (...)") and the exit code is left alone.
                    On the records that benches/phases.py writes (about seven periods after en, so that
                    a mismatch run stays short) there are never the 10 valid cycles phases_valid asks
                    for, so valid_ns always gives its reason there; tb_vco's phases_valid_ns is the
                    figure for the macro.
Any other figure the run cannot give is not printed: "NAME: no value (reason)" is, and the script exits
non-zero, listing them last. A record that cannot be read at all (no file, a cut or non-numeric line, a
NaN, a missing column, a time column that does not increase, en never rising) prints "no value: ..." and
exits 1.
"""
import math
import os
import sys
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

N = 4                   # whole periods of d1 in the window (the bench's inputs repeat exactly)
AFTER_EN = 2e-9         # the window starts this long after en's 50% rise at the earliest
HELD = (0.6e-9, 0.1e-9)     # the held window: from this long before en's 50% rise to this long before it
SUM_TOL_DEG = 1e-6      # the eight spacings of a cycle add up to 0 within this

DIFFS = [f"d{k}" for k in range(1, 5)]
PHASES = [f"v(ph{k})" for k in range(8)]
EN, IDD = "v(en)", "idd"
S1 = [f"s1_{k}" for k in range(8)]
S2 = [f"s2_{k}" for k in range(8)]
COLUMNS = ["time"] + DIFFS + PHASES + [EN, IDD] + S1 + S2

PATHS = [f"path_delay_ps_ph{k}" for k in range(8)] + ["path_delay_mean_ps", "path_delay_spread_ps",
                                                        "path_delay_sigma_ps"]
SPACINGS = [f"spacing_deg_{k}" for k in range(8)]
HELD_PHASES = [f"held_ph{k}_v" for k in range(8)]
# Every figure that fails the run when it has no value, in the order printed; valid_ns is a record apart.
FIGURES = ["f_ghz"] + PATHS + SPACINGS + ["phase_err_deg", "out_low_v", "out_high_v",
                                          "s1_low_v", "s1_high_v", "s1_pp_min_v", "s2_low_v", "s2_high_v",
                                          "s2_pp_min_v"] + HELD_PHASES + ["held_inner_mid_v", "idd_ua",
                                                                          "idd_held_ua"]
RECORDS = ["valid_ns"]


def find_window(t, d1, t_from):
    """(start, end) of the last N whole periods of d1 (rising zero crossings) that start after t_from and
    end at least one of their mean periods before the record's end."""
    z = wave.crossings(t, d1, 0.0, True)
    z = z[z > t_from]
    for i in range(z.size - N - 1, -1, -1):
        w0, w1 = z[i], z[i + N]
        if w1 + (w1 - w0) / N <= t[-1]:
            return float(w0), float(w1)
    raise wave.NoValue(f"d1 has {max(z.size - 1, 0)} whole periods after {t_from * 1e9:.3f} ns (en + {AFTER_EN * 1e9:g} ns); "
                       f"{N} are needed that end a period before the record's end at {t[-1] * 1e9:.3f} ns")


def window_path_delays(t, diffs, phases, vmid, w0, w1):
    """Mean delay (s) of each of the eight paths over the window [w0, w1): from each of its ring stage's
    zero crossings in the stage's direction (wave.PHASE_SOURCE) inside the window, N of them, to the first
    rising vmid crossing of its phase after it (as wave.path_delays, over this window rather than the last
    10 crossings). A stage crossing other than N times in the window, or a crossing with no phase edge
    after it in the record, gives no value."""
    out = []
    for k, (stage, rising) in enumerate(wave.PHASE_SOURCE):
        z = wave.crossings(t, diffs[stage - 1], 0.0, rising)
        z = z[(z >= w0) & (z < w1)]
        if z.size != N:
            raise wave.NoValue(f"ph{k}: d{stage} crosses zero {'rising' if rising else 'falling'} {z.size} times "
                               f"in the window's {N} periods of d1")
        e = wave.crossings(t, phases[k], vmid, True)
        i = np.searchsorted(e, z, side="right")
        if np.any(i >= e.size):
            zz = z[i >= e.size][0]
            raise wave.NoValue(f"ph{k}: no rising edge after d{stage}'s crossing at {zz * 1e9:.3f} ns")
        out.append(float(np.mean(e[i] - z)))
    return out


def window_cycles(cycles, w0, w1):
    """The whole ph0 cycles that start in [w0, w1): exactly N of them, or no value."""
    cyc = [c for c in cycles if w0 <= c[0] < w1]
    if len(cyc) != N:
        raise wave.NoValue(f"{len(cyc)} whole ph0 cycles start in the window's {N} periods of d1")
    return cyc


def window_spacings(t, phases, vmid, w0, w1):
    """The eight mean signed spacing errors (deg) over the window's N ph0 cycles (wave.signed_spacings)."""
    cyc = window_cycles(wave.signed_spacings(t, phases, vmid), w0, w1)
    for a, _, s in cyc:
        if s is None:
            raise wave.NoValue(f"a phase has no rising edge left in the ph0 cycle at {a * 1e9:.3f} ns")
    s = np.array([c[2] for c in cyc])
    worst = np.max(np.abs(s.sum(axis=1)))
    if not worst <= SUM_TOL_DEG:
        raise wave.NoValue(f"a cycle's eight spacings add up to {worst:.3g} deg, not 0")
    return [float(x) for x in s.mean(axis=0)]


def window_phase_error(t, phases, vmid, w0, w1):
    """The largest |spacing - 45 deg| of the window's N ph0 cycles (wave.spacing_errors)."""
    cyc = window_cycles(wave.spacing_errors(t, phases, vmid), w0, w1)
    for a, _, err in cyc:
        if not math.isfinite(err):
            raise wave.NoValue(f"a phase has no rising edge left in the ph0 cycle at {a * 1e9:.3f} ns")
    return max(err for _, _, err in cyc)


def levels(t, nodes, w0, w1):
    """(highest minimum, lowest maximum, least peak-to-peak) of the nodes' samples in [w0, w1]."""
    m = (t >= w0) & (t <= w1)
    if np.count_nonzero(m) < 2:
        raise wave.NoValue(f"fewer than 2 samples in {w0 * 1e9:.3f} to {w1 * 1e9:.3f} ns")
    lo = np.array([float(np.min(x[m])) for x in nodes])
    hi = np.array([float(np.max(x[m])) for x in nodes])
    return float(lo.max()), float(hi.min()), float((hi - lo).min())


def show(names, compute, missing, record=False):
    """Prints the figures compute() returns (a list of values for names), all of them or none: where one
    has no value, each name's reason. Those names go to missing unless they are a record."""
    try:
        values = list(compute())
        if len(values) != len(names):
            raise wave.NoValue(f"{len(values)} values for {len(names)} figures")
        lines = [wave.fmt(n, v) for n, v in zip(names, values)]
    except (wave.NoValue, ValueError, IndexError) as e:
        why = str(e) if isinstance(e, wave.NoValue) else f"{type(e).__name__}: {e}"
        for n in names:
            print(f"{n}: no value ({why})")
        if not record:
            missing.extend(names)
        return
    for line in lines:
        print(line)


def main(run_dir, vdd):
    """Prints the figures; returns the names that have no value (any: the script exits non-zero)."""
    w = wave.read_wrdata(os.path.join(run_dir, "phases.dat"))
    absent = [c for c in COLUMNS if c not in w]
    if absent:
        raise wave.NoValue(f"phases.dat has no column {' '.join(absent)}")
    t = w["time"]
    if np.any(np.diff(t) <= 0):
        raise wave.NoValue("time does not increase in every row")
    en = wave.crossings(t, w[EN], vdd / 2, True)
    if en.size == 0:
        raise wave.NoValue("en never rose to VDD/2")
    t_en = float(en[0])
    diffs = [w[c] for c in DIFFS]
    ph = [w[c] for c in PHASES]
    s1 = [w[c] for c in S1]
    s2 = [w[c] for c in S2]
    missing = []

    try:
        w0, w1 = find_window(t, w[DIFFS[0]], t_en + AFTER_EN)
        no_window = None
    except wave.NoValue as e:
        no_window = f"no window: {e}"

    def windowed(compute):
        def run():
            if no_window:
                raise wave.NoValue(no_window)
            return compute()
        return run

    show(["f_ghz"], windowed(lambda: [N / (w1 - w0) * 1e-9]), missing)

    def paths():
        dl = np.array(window_path_delays(t, diffs, ph, vdd / 2, w0, w1)) * 1e12
        return list(dl) + [dl.mean(), dl.max() - dl.min(), dl.std(ddof=1)]
    show(PATHS, windowed(paths), missing)
    show(SPACINGS, windowed(lambda: window_spacings(t, ph, vdd / 2, w0, w1)), missing)
    show(["phase_err_deg"], windowed(lambda: [window_phase_error(t, ph, vdd / 2, w0, w1)]), missing)
    show(["out_low_v", "out_high_v"], windowed(lambda: levels(t, ph, w0, w1)[:2]), missing)
    show(["s1_low_v", "s1_high_v", "s1_pp_min_v"], windowed(lambda: levels(t, s1, w0, w1)), missing)
    show(["s2_low_v", "s2_high_v", "s2_pp_min_v"], windowed(lambda: levels(t, s2, w0, w1)), missing)

    h0, h1 = t_en - HELD[0], t_en - HELD[1]

    def held(compute):
        def run():
            if t[0] > h0:
                raise wave.NoValue(f"the record starts at {t[0] * 1e9:.3f} ns, after the held window opens at "
                                   f"{h0 * 1e9:.3f} ns")
            return compute()
        return run

    show(HELD_PHASES, held(lambda: [wave.mean_between(t, x, h0, h1) for x in ph]), missing)
    show(["held_inner_mid_v"], held(lambda: [min(abs(wave.mean_between(t, x, h0, h1) - vdd / 2)
                                                 for x in s1 + s2)]), missing)
    show(["idd_ua"], windowed(lambda: [wave.mean_between(t, w[IDD], w0, w1) * 1e6]), missing)
    show(["idd_held_ua"], held(lambda: [wave.mean_between(t, w[IDD], h0, h1) * 1e6]), missing)
    show(RECORDS, lambda: [wave.phases_valid(t, ph, vdd / 2, t_en) * 1e9], missing, record=True)
    return missing


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        missing = main(folder, float(os.environ.get("SIGNOFF_VDD", "1.2")))
    except (wave.NoValue, OSError, ValueError, KeyError, IndexError) as e:
        print(f"no value: the record cannot be read ({type(e).__name__}: {e})")
        sys.exit(1)
    if missing:
        print("no value for: " + " ".join(missing))
        sys.exit(1)
