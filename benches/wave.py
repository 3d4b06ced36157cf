"""Waveform measurements shared by the Jinvo benches.

Every figure here comes from an ngspice transient written with wrdata (single time column, names in the
header). The definitions are those of the architecture's "Benches and rows":

- a cycle of a differential signal runs from one rising zero crossing to the next; its peak-to-peak is
  max - min inside it;
- settled (design review DR-4): from the first cycle after which every cycle holds its period within
  +-2% and its peak-to-peak within +-10% of the mean of the last 10 cycles; no value when that mean
  peak-to-peak is under 300 mV or fewer than 10 settled cycles follow (DR-4, DR-10), or when the ring
  stops after them (no rising crossing in the record's last 1.5 periods).
"""
import math
import numpy as np

SETTLE_PERIOD_TOL = 0.02
SETTLE_PP_TOL = 0.10
MIN_SETTLED_CYCLES = 10
MIN_SETTLED_PP = 0.300


class NoValue(Exception):
    """A figure that the run cannot give: the row fails, with this reason printed."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames. A record that is not
    whole gives no value: fewer than 10 rows, a last line without its newline (ngspice ends every line, so
    the record was cut), a name count unlike the column count, or a value that is not a finite number."""
    with open(path) as f:
        text = f.read()
    if not text.endswith("\n"):
        raise NoValue(f"{path}: empty" if not text else f"{path}: the last line is cut")
    names = text.split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise NoValue(f"{path}: only {data.shape[0]} rows")
    if data.shape[1] != len(names):
        raise NoValue(f"{path}: {len(names)} names for {data.shape[1]} columns")
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        raise NoValue(f"{path}: {data[bad[0][0], bad[0][1]]} in {names[bad[0][1]]}, row {bad[0][0] + 1}")
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, x, level=0.0, rising=True):
    """Times where x crosses level (linear interpolation between samples)."""
    s = x - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def cycles(t, d):
    """(start, period, peak-to-peak) of each whole cycle of a differential signal d(t)."""
    z = crossings(t, d, 0.0, True)
    out = []
    for a, b in zip(z[:-1], z[1:]):
        m = (t >= a) & (t <= b)
        seg = d[m]
        if seg.size < 2:
            continue
        out.append((a, b - a, float(seg.max() - seg.min())))
    return out


def settle(t, d, t_from=0.0):
    """Settled state of d after t_from: dict with start (s), period (s), pp (V), n_settled.

    Raises NoValue when the run shows no settled oscillation (DR-4, DR-10)."""
    cyc = [c for c in cycles(t, d) if c[0] >= t_from]
    if len(cyc) < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {len(cyc)} whole cycles after {t_from * 1e9:.2f} ns")
    last = cyc[-MIN_SETTLED_CYCLES:]
    p_mean = sum(c[1] for c in last) / len(last)
    a_mean = sum(c[2] for c in last) / len(last)
    if a_mean < MIN_SETTLED_PP:
        raise NoValue(f"settled peak-to-peak {a_mean * 1e3:.0f} mV is under 300 mV")
    # A running ring crosses again within a period of its last rising crossing; a ring that stopped (dead
    # or latched) after its last 10 cycles has none in the rest of the record (DR-4: a ring that then dies).
    quiet = t[-1] - (last[-1][0] + last[-1][1])
    if quiet > 1.5 * p_mean:
        raise NoValue(f"the ring stopped: no rising crossing in the last {quiet * 1e9:.2f} ns")
    k = len(cyc)
    while k > 0:
        _, p, a = cyc[k - 1]
        if abs(p - p_mean) > SETTLE_PERIOD_TOL * p_mean or abs(a - a_mean) > SETTLE_PP_TOL * a_mean:
            break
        k -= 1
    n = len(cyc) - k
    if n < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {n} settled cycles")
    return {"start": cyc[k][0], "period": p_mean, "pp": a_mean, "n_settled": n,
            "last_start": last[0][0], "end": last[-1][0] + last[-1][1]}


def phase_error_deg(t, phases, vmid, t0):
    """Largest |spacing - 45 deg| between consecutive rising vmid crossings of ph0..ph7, ph7 to the next
    ph0 included, over the last 10 whole ph0 cycles after t0 whose eight edges all lie in the record. A
    phase whose next edge comes after the next ph0 edge (a missed or runt edge) counts with that edge, a
    large error; only the record's end leaves a cycle out."""
    edges = [crossings(t, p, vmid, True) for p in phases]
    e0 = edges[0]
    per_cycle = []
    for a, b in zip(e0[:-1], e0[1:]):
        if a < t0:
            continue
        period = b - a
        ts = [a]
        for e in edges[1:]:
            nxt = e[e > ts[-1]]
            if nxt.size == 0:
                break
            ts.append(nxt[0])
        if len(ts) < 8:
            continue
        ts.append(b)
        per_cycle.append(max(abs((y - x) / period * 360.0 - 45.0) for x, y in zip(ts[:-1], ts[1:])))
    if len(per_cycle) < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {len(per_cycle)} whole cycles of eight phases after {t0 * 1e9:.2f} ns")
    return max(per_cycle[-MIN_SETTLED_CYCLES:])


def band_figures(f):
    """Figures of a band table f (GHz, code 0 first): the largest step between adjacent codes in percent
    (|f(c)/f(c+1) - 1|) and its code c, f_min, f_max, span (f_max/f_min) and the code nearest 1.00 GHz."""
    steps = [abs(f[c] / f[c + 1] - 1) * 100 for c in range(len(f) - 1)]
    return {"max_step_pct": max(steps), "max_step_at_code": steps.index(max(steps)),
            "f_min_ghz": min(f), "f_max_ghz": max(f), "span": max(f) / min(f),
            "code_1ghz": min(range(len(f)), key=lambda c: abs(f[c] - 1.0))}


def tuning_pct(f_cal, f_down, f_up):
    """Tuning range in percent of the calibrated frequency: (down at vsg 0.6 V, up at vsg 1.0 V)."""
    return (1 - f_down / f_cal) * 100, (f_up / f_cal - 1) * 100


def least_swing(t, diffs, t_settled):
    """Least per-cycle peak-to-peak of several differential outputs, each over its last 10 whole cycles
    after t_settled (all of them after the ring settled); the least of them. Raises NoValue when an
    output has fewer than 10 such cycles."""
    worst = None
    for k, d in enumerate(diffs, 1):
        cyc = [c for c in cycles(t, d) if c[0] >= t_settled]
        if len(cyc) < MIN_SETTLED_CYCLES:
            raise NoValue(f"output {k}: only {len(cyc)} settled cycles")
        m = min(c[2] for c in cyc[-MIN_SETTLED_CYCLES:])
        worst = m if worst is None else min(worst, m)
    return worst


def fmt(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoValue(f"{name} has no value") from None
    if not math.isfinite(value):
        raise NoValue(f"{name} has no finite value")
    return f"{name} = {value:.6g}"
