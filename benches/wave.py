"""Waveform measurements shared by the Jinvo benches.

Every figure here comes from an ngspice transient written with wrdata (single time column, names in the
header). The definitions are those of the architecture's "Benches and rows":

- a cycle of a differential signal runs from one rising zero crossing to the next; its peak-to-peak is
  max - min inside it;
- settled (design review DR-4): from the first cycle after which every cycle holds its period within
  +-2% and its peak-to-peak within +-10% of the mean of the last 10 cycles; no value when that mean
  peak-to-peak is under 300 mV or fewer than 10 settled cycles follow (DR-4, DR-10).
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
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise NoValue(f"{path}: only {data.shape[0]} rows")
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
    ph0 included, over the last 10 whole ph0 cycles after t0 whose eight edges all lie in the record."""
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
            if nxt.size == 0 or nxt[0] > b:
                break
            ts.append(nxt[0])
        if len(ts) < 8:
            continue
        ts.append(b)
        per_cycle.append(max(abs((y - x) / period * 360.0 - 45.0) for x, y in zip(ts[:-1], ts[1:])))
    if len(per_cycle) < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {len(per_cycle)} whole cycles of eight phases after {t0 * 1e9:.2f} ns")
    return max(per_cycle[-MIN_SETTLED_CYCLES:])


def fmt(name, value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise NoValue(f"{name} has no finite value")
    return f"{name} = {value:.6g}"
