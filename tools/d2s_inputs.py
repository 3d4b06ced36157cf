"""The d2s block bench's input at one corner, from a tb_vco run of the whole macro (make d2s reads it).

Usage: python3 tools/d2s_inputs.py TB_VCO_RUN_FOLDER
Reads the run's tb_vco.dat (the folder holding it) and prints "fin vpp vcm": c4's settled frequency (Hz),
the mean per-cycle peak-to-peak of the four ring stages' differential outputs (V) and the ring's running
common mode (V), both over the last 10 settled cycles, as benches/tb_vco_post.py takes its window.
Exits non-zero when the record gives no settled window.
"""
import os
import sys
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wave  # noqa: E402

run = sys.argv[1]
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
try:
    w = wave.read_wrdata(os.path.join(run, "tb_vco.dat"))
    t = w["time"]
    t_en = wave.crossings(t, w["v(en)"], vdd / 2, True)[0]
    s = wave.settle(t, w["d4"], t_en)
    win = (t >= s["last_start"]) & (t <= s["end"])
    edges = wave.crossings(t, w["d4"], 0.0, True)
    edges = edges[(edges >= s["last_start"]) & (edges <= s["end"] + 1e-15)]
    pp = []
    for k in range(1, 5):
        d = w[f"d{k}"]
        pp += [float(np.max(d[(t >= a) & (t < b)]) - np.min(d[(t >= a) & (t < b)]))
               for a, b in zip(edges[:-1], edges[1:])]
    print(f"{1.0 / s['period']:.6e} {np.mean(pp):.4f} {np.mean(w['cm'][win]):.4f}")
except (wave.NoValue, OSError, KeyError, IndexError) as e:
    sys.exit(f"d2s_inputs: no value from {run}: {type(e).__name__}: {e}")
