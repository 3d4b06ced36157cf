"""The six full-swing checks on the eight-path bench (design review RV-27; make phases_swing).

Usage: python3 tools/phases_swing.py [OUT]   (OUT: build/phases_swing by default)
Each check feeds the phases block eight synthetic near-sines 45 degrees apart at 0.6 V differential
peak-to-peak (the least a ring stage gives at the worst corner is 0.65 V, tb_vco's swing row) about the
ring's running common mode at that corner (benches/d2s_inputs.txt, from the named tb_vco runs at code 0),
at a frequency beyond what the band reaches there: typical at 0.55 and 2.2 GHz, fast at 2.0 GHz, slow at
1.5 GHz, slow_cold and fast_hot at 1.7 GHz. Nominal runs (no mismatch), the six side by side, one core each.
A check passes when every one of the eight phases swings within 10% of the rails: out_low_v at most
0.1 VDD and out_high_v at least 0.9 VDD; its margin is the smaller of the two distances. Prints a line a
check and "N passed, N failed"; a run without figures fails its check. Exits non-zero when one fails.

Six more checks feed the ring's own recorded nodes at the top of the tuning range (vsg 1.0 V) at each
corner's code as calibrated when they were recorded (tests/cases/phases_in/CORNER_codeK_vsg1.0.inc, from the
named tb_vco runs with the seventh-cut buffers; typical's code is 10 with the eighth cut, 9 then), the
corner slow_cold_bcs among them: there the ring gives its least swing, 0.36 V about VDD - 0.125 V, less
than the synthetic checks' 0.6 V (issue "phases and div8 stop at the top of the tuning range").
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECKS = [("typ", 0.55e9), ("typ", 2.2e9), ("fast", 2.0e9), ("slow", 1.5e9), ("slow_cold", 1.7e9), ("fast_hot", 1.7e9)]
RECORDED = [("typ", 9), ("slow", 4), ("slow_cold", 5), ("fast", 18), ("fast_hot", 16), ("slow_cold_bcs", 12)]
VDD = {"typ": 1.2, "slow": 1.08, "slow_cold": 1.08, "fast": 1.32, "fast_hot": 1.32, "slow_cold_bcs": 1.08}
VPP = 0.6


def vcm_of(corner):
    for line in open(os.path.join(ROOT, "benches", "d2s_inputs.txt")):
        f = line.split()
        if f and f[0] == corner:
            return float(f[3])
    sys.exit(f"benches/d2s_inputs.txt has no line for {corner}")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "phases_swing")
    procs = []
    jobs = [(corner, f"{corner} {fin / 1e9:g} GHz", f"{corner}_{fin / 1e9:g}GHz",
             ["--at", f"fin={fin:g}", "--at", f"vpp={VPP}", "--at", f"vcm={vcm_of(corner)}"]) for corner, fin in CHECKS]
    jobs += [(corner, f"{corner} code {code} 1.0 V", f"{corner}_code{code}_vsg1.0",
              ["--at", f"code={code}", "--at", "vsg=1.0"]) for corner, code in RECORDED]
    os.makedirs(out, exist_ok=True)
    for corner, name, folder, at in jobs:
        run = os.path.join(out, folder)
        cmd = ["signoff", "sim", "benches/records.toml", "phases", "--corner", corner, "--samples", "0", "-j", "1",
               *at, "--out", run]
        procs.append((corner, name, run, subprocess.Popen(cmd, cwd=ROOT, stdout=open(run + ".log", "w"),
                                                          stderr=subprocess.STDOUT)))
    npass = nfail = 0
    print(f"{'check':26s} {'out_low_v':>9s} {'out_high_v':>10s} {'margin_v':>8s} {'s1 low..high':>14s} {'s2 low..high':>14s} {'idd_ua':>7s}")
    for corner, name, run, p in procs:
        p.wait()
        logs = [os.path.join(dp, "command.log") for dp, _, fs in os.walk(os.path.join(run, "spec", "phases"))
                if "command.log" in fs]
        g = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", open(logs[0]).read())) if logs else {}
        need = ("out_low_v", "out_high_v", "s1_low_v", "s1_high_v", "s2_low_v", "s2_high_v", "idd_ua")
        if any(k not in g for k in need):
            print(f"{name:26s} no value (see {os.path.relpath(run, ROOT)}.log)")
            nfail += 1
            continue
        v = {k: float(g[k]) for k in need}
        vdd = VDD[corner]
        margin = min(0.1 * vdd - v["out_low_v"], v["out_high_v"] - 0.9 * vdd)
        ok = margin >= 0
        npass += ok
        nfail += not ok
        print(f"{name:26s} {v['out_low_v']:9.3f} {v['out_high_v']:10.3f} {margin:8.3f} "
              f"{v['s1_low_v']:6.3f}..{v['s1_high_v']:.3f} {v['s2_low_v']:6.3f}..{v['s2_high_v']:.3f} {v['idd_ua']:7.0f}"
              f"  {'PASS' if ok else 'FAIL'}")
    print(f"{npass} passed, {nfail} failed")
    return 1 if nfail else 0


sys.exit(main())
