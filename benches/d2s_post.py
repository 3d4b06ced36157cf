"""Figures of the d2s block bench (benches/d2s_block.sp), read from d2s.dat in $SIGNOFF_DIR (or the folder
given as the first argument). Prints, as "name = number", over the last 20 whole input periods:
  delay_a_ps, delay_b_ps   input's differential crossing (rising for out, falling for outb) to the output's
                           rising VDD/2 crossing, mean
  duty_a, duty_b           share of a period that out / outb is above VDD/2
  out_low_v, out_high_v    highest low level and lowest high level of either output
  share1_a_ps ...          each stage's part of the delay: to y1's crossing of its own mean, y1 to y2,
                           y2 to the output (path a; likewise b)
  held_a_v, held_b_v       the outputs while en is low (0.5 ns before en)
  valid_ns                 en's rise to the first period from which both paths' delays stay within 2 ps of
                           their final mean
  idd_ua                   supply current of the buffer, mean over the window
  cin_p_ff, cin_n_ff       capacitance each input presents at fin: the quadrature part of the current into
                           inp (inn) over the voltage at inp (inn), both taken at fin over the window (the
                           wire estimate inside the cell included)
A figure the run cannot give is not printed; the reason is, and the script exits non-zero.
"""
import os
import sys
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
N = 20


def say(name, value):
    print(wave.fmt(name, value))


def next_after(edges, t):
    e = edges[edges > t]
    if e.size == 0:
        raise wave.NoValue(f"no edge after {t * 1e9:.3f} ns")
    return e[0]


def main():
    w = wave.read_wrdata(os.path.join(run_dir, "d2s.dat"))
    t = w["time"]
    t_en = wave.crossings(t, w["v(en)"], vdd / 2, True)
    if t_en.size == 0:
        raise wave.NoValue("en never rose")
    t_en = t_en[0]
    din = w["din"]
    ins = {"a": wave.crossings(t, din, 0.0, True), "b": wave.crossings(t, din, 0.0, False)}
    outs = {"a": w["v(out)"], "b": w["v(outb)"]}
    inner = {"a": [w["v(ya1)"], w["v(ya2)"]], "b": [w["v(yb1)"], w["v(yb2)"]]}
    rise = {p: wave.crossings(t, outs[p], vdd / 2, True) for p in "ab"}
    fall = {p: wave.crossings(t, outs[p], vdd / 2, False) for p in "ab"}
    period = np.mean(np.diff(ins["a"][-N - 1:]))
    valid = []
    for p in "ab":
        # the last three input crossings start no period: an output edge (and the fall after it, for
        # the duty) may lie up to about two periods later, past the end of the record
        starts = ins[p][ins[p] > t_en][:-3]
        if starts.size < N + 1:
            raise wave.NoValue(f"path {p}: only {starts.size} input periods after en")
        d = np.array([next_after(rise[p], s) - s for s in starts])
        last = starts[-N:]
        dl = d[-N:]
        if np.any(dl > period):
            raise wave.NoValue(f"path {p}: an output edge is missing in the window")
        say(f"delay_{p}_ps", np.mean(dl) * 1e12)
        # duty: time above VDD/2 in each window period
        hi = [next_after(fall[p], next_after(rise[p], s)) - next_after(rise[p], s) for s in last]
        say(f"duty_{p}", np.mean(hi) / period)
        # stage shares: each inner node's crossing of its own mean (either direction) after the input edge
        prev = last.copy()
        for k, y in enumerate(inner[p], 1):
            m = (t >= last[0]) & (t <= last[-1] + period)
            ymean = float(np.mean(y[m]))
            cr = np.sort(np.concatenate([wave.crossings(t, y, ymean, True), wave.crossings(t, y, ymean, False)]))
            nxt = np.array([next_after(cr, a) for a in prev])
            say(f"share{k}_{p}_ps", np.mean(nxt - prev) * 1e12)
            prev = nxt
        say(f"share3_{p}_ps", np.mean(np.array([next_after(rise[p], a) for a in prev]) - prev) * 1e12)
        # settling after en: the first period from which the delay stays within 2 ps of the final mean
        bad = np.nonzero(np.abs(d - np.mean(dl)) > 2e-12)[0]
        k0 = bad[-1] + 1 if bad.size else 0
        if k0 >= d.size - N:
            raise wave.NoValue(f"path {p}: delay not settled within 2 ps before the window")
        valid.append(starts[k0] - t_en)
    win = (t >= ins["a"][-N - 1]) & (t <= ins["a"][-1])
    lows, highs = [], []
    for p in "ab":
        lows.append(float(np.min(outs[p][win])))
        highs.append(float(np.max(outs[p][win])))
    say("out_low_v", max(lows))
    say("out_high_v", min(highs))
    held = (t >= t_en - 0.6e-9) & (t <= t_en - 0.4e-9)
    for p in "ab":
        say(f"held_{p}_v", float(np.mean(outs[p][held])))
    say("valid_ns", max(valid) * 1e9)
    tw, iw = t[win], w["idd"][win]
    say("idd_ua", float(np.sum((iw[1:] + iw[:-1]) / 2 * np.diff(tw))) / (tw[-1] - tw[0]) * 1e6)
    # input capacitance at fin: a source's current flows out of its + terminal into the node, so the
    # current into the node is -i(source)
    fin = 1.0 / period
    ph = np.exp(-2j * np.pi * fin * tw)
    for node, src in (("p", "i(vsp)"), ("n", "i(vsn)")):
        v1 = np.trapezoid(w[f"v(in{node})"][win] * ph, tw)
        i1 = np.trapezoid(-w[src][win] * ph, tw)
        say(f"cin_{node}_ff", (i1 / v1).imag / (2 * np.pi * fin) * 1e15)


try:
    main()
except (wave.NoValue, OSError, ValueError, KeyError, IndexError) as e:
    print(f"no value: {type(e).__name__}: {e}")
    sys.exit(1)
