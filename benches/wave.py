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


def signed_spacings(t, phases, vmid):
    """Per whole ph0 cycle: (start, end, spacings), spacings being the eight signed errors in degrees of that
    cycle, (t_k+1 - t_k) / (end - start) * 360 - 45 for k = 0..7 between consecutive rising vmid crossings
    of ph0..ph7 (t_8 the cycle's closing ph0 edge). Each phase's edge is its first rising crossing after the
    previous phase's, so a missed or runt edge counts with the next one, a large error; spacings is None
    where some phase has no rising crossing left in the record."""
    edges = [crossings(t, p, vmid, True) for p in phases]
    e0 = edges[0]
    out = []
    for a, b in zip(e0[:-1], e0[1:]):
        ts = [a]
        for e in edges[1:]:
            nxt = e[e > ts[-1]]
            if nxt.size == 0:
                break
            ts.append(nxt[0])
        if len(ts) < 8:
            out.append((a, b, None))
            continue
        ts.append(b)
        out.append((a, b, [(y - x) / (b - a) * 360.0 - 45.0 for x, y in zip(ts[:-1], ts[1:])]))
    return out


def spacing_errors(t, phases, vmid):
    """Per whole ph0 cycle: (start, end, error), error being the largest |spacing - 45 deg| of the cycle's
    eight spacings (signed_spacings), ph7 to the cycle's closing ph0 included, in degrees of that cycle; a
    phase with no rising crossing left in the record gives the cycle an infinite error."""
    return [(a, b, math.inf if sp is None else max(abs(x) for x in sp)) for a, b, sp in signed_spacings(t, phases, vmid)]


def phase_error_deg(t, phases, vmid, t0):
    """Largest |spacing - 45 deg| between consecutive rising vmid crossings of ph0..ph7, ph7 to the next
    ph0 included, over the last 10 whole ph0 cycles after t0 whose eight edges all lie in the record
    (spacing_errors). A phase whose next edge comes after the next ph0 edge (a missed or runt edge) counts
    with that edge, a large error; a cycle in which some phase has no rising crossing left is left out."""
    per_cycle = [err for a, _, err in spacing_errors(t, phases, vmid) if a >= t0 and math.isfinite(err)]
    if len(per_cycle) < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {len(per_cycle)} whole cycles of eight phases after {t0 * 1e9:.2f} ns")
    return max(per_cycle[-MIN_SETTLED_CYCLES:])


PHASES_VALID_DEG = 6.0


def phases_valid(t, phases, vmid, t_en, tol_deg=PHASES_VALID_DEG):
    """Time (s) from t_en at which the phases become valid for good (design review RV-15): the start (ph0's
    rising edge) of the first whole ph0 cycle after t_en from which every cycle to the record's end has its
    eight edges and every spacing within tol_deg of 45 degrees (spacing_errors; a missing or runt edge is a
    large error). Raises NoValue when ph0 stops (no rising edge in the record's last 1.5 periods), when the
    record's last whole cycle is not valid, or when fewer than 10 valid cycles follow."""
    cyc = [c for c in spacing_errors(t, phases, vmid) if c[0] >= t_en]
    if len(cyc) < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {len(cyc)} whole ph0 cycles after {t_en * 1e9:.2f} ns")
    period = float(np.mean([b - a for a, b, _ in cyc[-MIN_SETTLED_CYCLES:]]))
    quiet = t[-1] - cyc[-1][1]
    if quiet > 1.5 * period:
        raise NoValue(f"ph0 stopped: no rising edge in the last {quiet * 1e9:.2f} ns")
    bad = [i for i, (_, _, err) in enumerate(cyc) if not err <= tol_deg]
    if bad and bad[-1] == len(cyc) - 1:
        raise NoValue(f"the record's last whole cycle ({cyc[-1][0] * 1e9:.2f} ns) is not valid: "
                      f"spacing error {cyc[-1][2]:.1f} deg")
    first = bad[-1] + 1 if bad else 0
    if len(cyc) - first < MIN_SETTLED_CYCLES:
        raise NoValue(f"only {len(cyc) - first} valid cycles at the record's end")
    return cyc[first][0] - t_en


# Ring stage (1..4) and direction of its differential zero crossing that each phase follows (cells/vco.spice:
# buffer k's path A drives ph(k-1), high while d_k > 0; its path B drives ph(k+3), high while d_k < 0).
PHASE_SOURCE = [(k % 4 + 1, k < 4) for k in range(8)]


def path_delays(t, diffs, phases, vmid, t_settled, t_window_end):
    """Mean delay (s) of each of the eight buffer paths (design review RV-10): from its ring stage's
    differential zero crossing in its direction (PHASE_SOURCE) to the first rising vmid crossing of its
    phase after it. diffs: d1..d4; phases: ph0..ph7. Each path averages the last 10 of its ring crossings
    that lie after t_settled and before t_window_end (the end of the settled window of the other figures)
    and have a whole period of record after them, the mean period being that of the stage's crossings;
    where the record ends within a period of the window's end, the last crossings give way to earlier ones.
    A phase edge that is missing pairs the crossing with the next one, a delay a period longer; a crossing
    with no phase edge in the whole period of record after it gives no value."""
    out = []
    for k, (stage, rising) in enumerate(PHASE_SOURCE):
        z = crossings(t, diffs[stage - 1], 0.0, rising)
        z_set = z[z >= t_settled]
        if z_set.size < 2:
            raise NoValue(f"ph{k}: d{stage} crosses {z_set.size} times after the ring settled")
        period = float(np.mean(np.diff(z_set[-(MIN_SETTLED_CYCLES + 1):])))
        z = z_set[(z_set < t_window_end) & (z_set + period <= t[-1])]
        if z.size < MIN_SETTLED_CYCLES:
            raise NoValue(f"ph{k}: only {z.size} crossings of d{stage} in the settled window")
        z = z[-MIN_SETTLED_CYCLES:]
        e = crossings(t, phases[k], vmid, True)
        i = np.searchsorted(e, z, side="right")
        if np.any(i >= e.size):
            zz = z[i >= e.size][0]
            raise NoValue(f"ph{k}: no rising edge after d{stage}'s crossing at {zz * 1e9:.3f} ns")
        out.append(float(np.mean(e[i] - z)))
    return out


def mean_between(t, x, a, b):
    """Time-weighted mean of x(t) from a to b (trapezoids, x interpolated at a and b)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    xx = np.concatenate(([np.interp(a, t, x)], x[m], [np.interp(b, t, x)]))
    return float(np.sum((xx[1:] + xx[:-1]) / 2 * np.diff(tt)) / (b - a))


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


def div_ratio(t, div8, ph0, vmid):
    """ph0's frequency over div8's: the last whole div8 period (rising vmid crossings) against ph0's mean
    period inside it. Raises NoValue when div8 has fewer than two rising edges or ph0 none inside."""
    e8 = crossings(t, div8, vmid, True)
    if e8.size < 2:
        raise NoValue(f"div8 rose {e8.size} times")
    a, b = e8[-2], e8[-1]
    e0 = crossings(t, ph0, vmid, True)
    inside = e0[(e0 >= a) & (e0 <= b)]
    if inside.size < 2:
        raise NoValue("ph0 has no edges inside the last div8 period")
    return (b - a) / ((inside[-1] - inside[0]) / (inside.size - 1))


def phase_gap_pct(t, phases, vdd, a, b):
    """How far the phases fall short of the rails from a to b, in percent of VDD: for each phase the larger
    of its lowest level above 0 and its shortfall from VDD at its highest (a phase that reaches or passes
    both rails falls short by 0); the worst phase's. Full swing, the buffers' criterion (every phase
    within 10% of the rails), is at most 10."""
    m = (t >= a) & (t <= b)
    if np.count_nonzero(m) < 2:
        raise NoValue(f"no samples between {a * 1e9:.2f} and {b * 1e9:.2f} ns")
    return max(max(p[m].min(), vdd - p[m].max(), 0.0) for p in phases) / vdd * 100


def figures(text):
    """{name: value} of the "name = number" lines that the benches print (a line whose value is not a
    number is passed over)."""
    figs = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                figs[parts[0]] = float(parts[1])
            except ValueError:
                pass
    return figs


def fmt(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoValue(f"{name} has no value") from None
    if not math.isfinite(value):
        raise NoValue(f"{name} has no finite value")
    return f"{name} = {value:.6g}"
