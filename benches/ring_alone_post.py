"""Figures of ring_alone, read from ring_alone.dat in $SIGNOFF_DIR (or the folder given as the first argument).

Prints start_ns and f_ghz (c4's settled oscillation after en's 50% crossing, benches/wave.py's settle) and
swing_min_mv: the least differential peak-to-peak of the four ring outputs, each over its last 10 whole
cycles after the ring settled (the same definition as tb_vco's). A figure the run cannot give is not
printed; the reason is, and the script exits non-zero, so the row fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
try:
    w = wave.read_wrdata(os.path.join(run_dir, "ring_alone.dat"))
    t = w["time"]
    t_en = wave.crossings(t, w["v(en)"], vdd / 2, True)
    if t_en.size == 0:
        raise wave.NoValue("en never rose")
    s = wave.settle(t, w["d4"], t_en[0])
    print(wave.fmt("start_ns", (s["start"] - t_en[0]) * 1e9))
    print(wave.fmt("f_ghz", 1e-9 / s["period"]))
    print(wave.fmt("swing_min_mv", wave.least_swing(t, [w[f"d{k}"] for k in range(1, 5)], s["start"]) * 1e3))
except (wave.NoValue, OSError, ValueError, KeyError) as e:
    print(f"swing_min_mv: no value ({e})")
    sys.exit(1)
