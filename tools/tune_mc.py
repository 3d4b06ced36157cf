"""The whole macro at the top and bottom of the tuning range over ten fixed-seed mismatch samples at every
corner's calibrated code (make tune_mc): a markdown table from tb_vco runs.

Usage: python3 tools/tune_mc.py RUN [RUN ...]
Each RUN is a signoff sim output folder of tb_vco runs with mismatch samples (RUN/spec/tb_vco/NAME_sample_K,
beside the nominal NAME). Prints a row for each corner and point: how many samples divide by exactly eight
(div_ratio 7.99 to 8.01, the rows function and tune_function_mc), the worst phase_gap_pct (the worst phase's
distance from the rails, percent of VDD; full swing is at most 10, the row tune_phases_mc) and how many
samples exceed 10, the least swing_min_mv and the range of f_ghz over the samples; then each sample that
misses, with the reason its post.log gives. A sample with no div_ratio or no phase_gap_pct misses.
Exits non-zero when a RUN holds no tb_vco run or any sample misses.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tb_runs  # noqa: E402

rows = []
misses = []
for run in sys.argv[1:]:
    for base, grp in tb_runs.grouped(run):
        for name, text, g in grp["samples"]:
            why = []
            if "div_ratio" not in g:
                why.append(re.search(r"(?m)^div_ratio: no value.*$", text).group(0) if "div_ratio: no value" in text
                           else "no div_ratio")
            elif not 7.99 <= g["div_ratio"] <= 8.01:
                why.append(f"div_ratio = {g['div_ratio']:.4f}")
            if "phase_gap_pct" not in g:
                why.append("no phase_gap_pct")
            elif g["phase_gap_pct"] > 10:
                why.append(f"phase_gap_pct = {g['phase_gap_pct']:.1f}")
            if why:
                misses.append(f"{name}: " + "; ".join(why))
        rows.append((base, {"nominal": grp["nominal"], "samples": [g for _, _, g in grp["samples"]]}))

if not rows:
    sys.exit("tune_mc: no tb_vco runs")
print("| corner, point | samples dividing by 8 | phase_gap_pct worst | over 10% | swing_min_mv least | f (GHz) |")
print("|---|---|---|---|---|---|")
for base, grp in rows:
    s = grp["samples"]
    div = sum(1 for g in s if 7.99 <= g.get("div_ratio", 0) <= 8.01)
    gap = [g["phase_gap_pct"] for g in s if "phase_gap_pct" in g]
    sw = [g["swing_min_mv"] for g in s if "swing_min_mv" in g]
    f = [g["f_ghz"] for g in s if "f_ghz" in g]
    print(f"| {base} | {div} of {len(s)} | " + (f"{max(gap):.2f} | {sum(x > 10 for x in gap)} | " if gap else "none | none | ")
          + (f"{min(sw):.1f} | " if sw else "none | ") + (f"{min(f):.4f}..{max(f):.4f} |" if f else "none |"))
if misses:
    print("\nSamples that miss:")
    for m in misses:
        print(f"- {m}")
    sys.exit(1)
