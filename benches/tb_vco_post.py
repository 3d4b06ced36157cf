"""Figures of tb_vco, read from tb_vco.dat in $SIGNOFF_DIR (or the folder given as the first argument).

Prints, as "name = number":
  start_ns        en's 50% crossing to the start of the settled ring (c4's differential output, DR-4)
  swing_min_mv    least differential peak-to-peak of the four ring outputs, over the last 10 periods
  phase_err_deg   largest |spacing - 45 deg| of ph0..ph7 rising VDD/2 crossings, last 10 periods
  idd_ma          average supply current over the last 10 periods
  div_ratio       ph0's frequency over div8's, over the last whole div8 period
  phase_gap_pct   how far the worst phase falls short of the rails over the last 10 settled periods, in
                  percent of VDD (wave.phase_gap_pct; full swing, the buffers' criterion, is at most 10)
  f_ghz           c4's settled frequency
  path_delay_ps_ph0 .. path_delay_ps_ph7, path_delay_mean_ps, path_delay_spread_ps, path_delay_sigma_ps
                  each buffer path's delay from its ring stage's differential zero crossing to its phase's
                  rising VDD/2 crossing (ph0..ph3 after d1..d4 rising, ph4..ph7 after d1..d4 falling),
                  averaged over the settled window; the eight's mean, greatest minus least and sample
                  standard deviation (design review RV-10, RV-14)
  phases_valid_ns en's 50% crossing to the start of the first ph0 cycle from which every cycle to the
                  record's end has its eight edges and every spacing within 6 deg of 45, with at least 10
                  such cycles (RV-15)
  idd_held_ma     average supply current with en low, from t = 0.5 ns to 0.1 ns before en's 50% crossing
                  (RV-11)
  held_ph0_v .. held_ph7_v
                  each phase's average level in that same window (RV-28: every phase at a defined level
                  while en is low)
and the running common mode, the swing's drift and biasn's settling (design review RV-1). A figure the run
cannot give is not printed; the reason is, and the script exits non-zero, so the row fails. The figures of
RV-10, RV-11, RV-15 and RV-28 are records, read by no row: where one has no value its reason is printed and the
exit code is left as the other figures set it (the held-off case, tests/held_off.sh, fails on start_ns
alone). phases_valid_ns and the path delays are read only on a ring that settled.
"""
import os
import sys
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
HELD_FROM = 0.5e-9      # idd_held_ma's window opens here: the transient starts from the DC point with en low


def say(name, value):
    print(wave.fmt(name, value))


PATH_NAMES = "path_delay_ps_ph0 .. path_delay_ps_ph7, path_delay_mean_ps, path_delay_spread_ps, path_delay_sigma_ps"


def record(what, compute):
    """Prints the figures that compute() returns ([(name, value)]), all of them or none: where one has no
    value (wave.NoValue, or a record the measurement cannot read) only the reason is printed. Never fails
    the run: these figures are records (RV-10, RV-11, RV-15, RV-28), read by no row."""
    try:
        figs = compute()
        lines = [wave.fmt(n, v) for n, v in figs]
    except (wave.NoValue, ValueError, IndexError) as e:
        why = str(e) if isinstance(e, wave.NoValue) else f"{type(e).__name__}: {e}"
        print(f"{what}: no value ({why})")
        return
    for line in lines:
        print(line)


def held_current(t, idd, t_en):
    """RV-11: the supply current with en low, from HELD_FROM (the transient starts from the DC point with
    en low; 0.5 ns lets its start pass) to 0.1 ns before en's 50% crossing (en's own edge kept out)."""
    def compute():
        if t_en is None:
            raise wave.NoValue("en never rose, so there is no window before it")
        a, b = HELD_FROM, t_en - 0.1e-9
        if b - a < 0.5e-9:
            raise wave.NoValue(f"the window before en, {a * 1e9:.1f} ns to {b * 1e9:.3f} ns, is shorter than 0.5 ns")
        if t[0] > a:
            raise wave.NoValue(f"the record starts at {t[0] * 1e9:.3f} ns, after the window opens")
        return [("idd_held_ma", wave.mean_between(t, idd, a, b) * 1e3)]
    record("idd_held_ma", compute)


def held_levels(t, ph, t_en):
    """RV-28: each phase's mean level with en low, in idd_held_ma's window."""
    def compute():
        if t_en is None:
            raise wave.NoValue("en never rose, so there is no window before it")
        a, b = HELD_FROM, t_en - 0.1e-9
        if b - a < 0.5e-9 or t[0] > a:
            raise wave.NoValue(f"no window of 0.5 ns with en low from {a * 1e9:.1f} ns")
        return [(f"held_ph{k}_v", wave.mean_between(t, p, a, b)) for k, p in enumerate(ph)]
    record("held_ph0_v .. held_ph7_v", compute)


def path_figures(t, diffs, ph, t_settled, t_end):
    """RV-10, RV-14: the eight path delays in ps (wave.path_delays), their mean, spread and sample sigma."""
    dl = np.array(wave.path_delays(t, diffs, ph, vdd / 2, t_settled, t_end)) * 1e12
    return [(f"path_delay_ps_ph{k}", dl[k]) for k in range(8)] + [
        ("path_delay_mean_ps", dl.mean()), ("path_delay_spread_ps", dl.max() - dl.min()),
        ("path_delay_sigma_ps", dl.std(ddof=1))]


def main():
    """Prints the figures; returns the names that have no value (any: the script exits non-zero)."""
    w = wave.read_wrdata(os.path.join(run_dir, "tb_vco.dat"))
    t = w["time"]
    # en's 50% crossing; where en never rises (the held-off case of DR-4) the record is judged from t = 0,
    # so the settle criterion alone decides, and a held ring gives no value.
    t_en = wave.crossings(t, w["v(en)"], vdd / 2, True)
    en_rose = t_en.size > 0
    if not en_rose:
        print("en never rose: the record is judged from t = 0")
        t_en = 0.0
    else:
        t_en = t_en[0]
    missing = []
    ph = [w[f"v(ph{k})"] for k in range(8)]
    held_current(t, w["idd"], t_en if en_rose else None)
    held_levels(t, ph, t_en if en_rose else None)

    # Start-up and the settled window, from c4's differential output. A ring that never settles gives no
    # figure at all: swing, phase, current and division read on an unsettled record would mean nothing.
    try:
        s = wave.settle(t, w["d4"], t_en)
    except wave.NoValue as e:
        print(f"start_ns: no value ({e})")
        print(f"phases_valid_ns: no value ({'the ring did not settle' if en_rose else 'en never rose'})")
        print(f"{PATH_NAMES}: no value (the ring did not settle)")
        return ["start_ns", "swing_min_mv", "phase_err_deg", "phase_gap_pct", "idd_ma", "div_ratio"]
    say("start_ns", (s["start"] - t_en) * 1e9)
    say("f_ghz", 1e-9 / s["period"])
    print(f"settled_cycles = {s['n_settled']}")
    t0, t1, t_settled = s["last_start"], s["end"], s["start"]
    win = (t >= t0) & (t <= t1)

    # Swing: least per-cycle peak-to-peak of each output over its last 10 whole cycles (all of them after
    # the ring settled), least of the four.
    try:
        say("swing_min_mv", wave.least_swing(t, [w[f"d{k}"] for k in range(1, 5)], t_settled) * 1e3)
    except wave.NoValue as e:
        print(f"swing_min_mv: no value ({e})")
        missing.append("swing_min_mv")

    # Phase spacing at the buffer outputs.
    try:
        say("phase_err_deg", wave.phase_error_deg(t, ph, vdd / 2, t_settled))
    except wave.NoValue as e:
        print(f"phase_err_deg: no value ({e})")
        missing.append("phase_err_deg")

    # Full swing: the worst phase's distance from the rails over the last 10 settled periods.
    try:
        say("phase_gap_pct", wave.phase_gap_pct(t, ph, vdd, t0, t1))
    except wave.NoValue as e:
        print(f"phase_gap_pct: no value ({e})")
        missing.append("phase_gap_pct")

    # RV-15: when the phases become valid for good after en; RV-10, RV-14: the eight buffer paths' delays.
    # Records, not rows: a missing one prints its reason and leaves the exit code alone.
    if en_rose:
        record("phases_valid_ns", lambda: [("phases_valid_ns", wave.phases_valid(t, ph, vdd / 2, t_en) * 1e9)])
    else:
        print("phases_valid_ns: no value (en never rose)")
    record(PATH_NAMES, lambda: path_figures(t, [w[f"d{k}"] for k in range(1, 5)], ph, t_settled, t1))

    # Supply current, averaged over the window (trapezoidal, time-weighted).
    tw, iw = t[win], w["idd"][win]
    say("idd_ma", float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw))) / (tw[-1] - tw[0]) * 1e3)
    print(f"running_ring_cm_v = {np.mean(w['cm'][win]):.4f}")

    # Design review RV-1: the swing's drift over the last 10 periods (c4's last settled cycle's
    # peak-to-peak over its tenth-last, in percent; a ring still relaxing shows it), and biasn's settling:
    # the time from en until biasn stays within 1% of its running value (its mean over the last 10 periods).
    cyc = [c for c in wave.cycles(t, w["d4"]) if c[0] >= t_settled]
    print(f"swing_drift_pct = {(cyc[-1][2] / cyc[-10][2] - 1) * 100:.3f}")
    b_run = float(np.mean(w["biasn"][win]))
    out = np.nonzero(np.abs(w["biasn"] - b_run) > 0.01 * b_run)[0]
    print(f"biasn_running_v = {b_run:.5f}")
    if out.size and out[-1] + 1 >= t.size:
        # RV-1: a bias line still moving at the end means no figure of this record has settled.
        print("biasn_settle_ns: no value (biasn is still outside 1% at the end of the record)")
        missing.append("biasn_settle_ns")
    else:
        t_out = t[out[-1] + 1] if out.size else t[0]
        print(f"biasn_settle_ns = {(max(t_out, t_en) - t_en) * 1e9:.3f}")

    # Division ratio: the last whole div8 period against ph0's mean period inside it.
    try:
        say("div_ratio", wave.div_ratio(t, w["v(div8)"], w["v(ph0)"], vdd / 2))
    except wave.NoValue as e:
        print(f"div_ratio: no value ({e})")
        missing.append("div_ratio")
    return missing


try:
    missing = main()
except (wave.NoValue, OSError, ValueError, KeyError, IndexError) as e:
    print(f"no value: the record cannot be read ({type(e).__name__}: {e})")
    missing = ["all"]
if missing:
    print("no value for: " + " ".join(missing))
    sys.exit(1)
