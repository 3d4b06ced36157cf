"""The macro's phase spacing over the row's ten fixed-seed samples at every corner (design review RV-29, RV-31;
make phases_corners): a markdown table from tb_vco runs.

Usage: python3 tools/phases_corners.py RUN [RUN ...]
Each RUN is a signoff sim output folder of tb_vco runs with mismatch samples (RUN/spec/tb_vco/NAME_sample_K,
beside the nominal NAME). Prints a row for each corner and point: the samples' phase_err_deg worst, mean
and how many exceed 6 degrees, their path-delay sigma (mean over the samples), phases_valid_ns (least and
greatest; "none" counts the samples that gave none: a spacing still over 6 degrees at the record's end) and
the nominal run's f_ghz, idd_ma, idd_held_ma and held phase levels (the least and greatest of
held_ph0_v .. held_ph7_v). A sample whose post.log has no phase_err_deg is a failed run: it is listed and the
script exits non-zero.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tb_runs  # noqa: E402

rows = []
bad = []
for run in sys.argv[1:]:
    for base, grp in tb_runs.grouped(run):
        bad += [os.path.join(run, "spec", "tb_vco", name) for name, _, g in grp["samples"] if "phase_err_deg" not in g]
        rows.append((base, {"nominal": grp["nominal"], "samples": [g for _, _, g in grp["samples"]]}))

if not rows:
    sys.exit("phases_corners: no tb_vco runs")
print("| corner, point | samples | phase_err_deg worst / mean | over 6 deg | path sigma (ps) | phases_valid_ns | "
      "f (GHz) | idd_ma | idd_held_ma | held phases (V) |")
print("|---|---|---|---|---|---|---|---|---|---|")
for base, grp in rows:
    s = [g for g in grp["samples"] if "phase_err_deg" in g]
    err = [float(g["phase_err_deg"]) for g in s]
    sig = [float(g["path_delay_sigma_ps"]) for g in s if "path_delay_sigma_ps" in g]
    val = [float(g["phases_valid_ns"]) for g in s if "phases_valid_ns" in g]
    nom = grp["nominal"] or {}
    held = [float(nom[f"held_ph{k}_v"]) for k in range(8) if f"held_ph{k}_v" in nom]
    f = lambda k, fmt="{:.3f}": fmt.format(float(nom[k])) if k in nom else "none"  # noqa: E731
    print(f"| {base} | {len(s)} of {len(grp['samples'])} | "
          + (f"{max(err):.2f} / {sum(err) / len(err):.2f} | {sum(e > 6 for e in err)} | " if err else "none | none | ")
          + (f"{sum(sig) / len(sig):.2f} | " if sig else "none | ")
          + (f"{min(val):.2f} .. {max(val):.2f}" if val else "") + (f" ({len(s) - len(val)} none)" if len(val) < len(s) else "")
          + f" | {f('f_ghz', '{:.4f}')} | {f('idd_ma')} | {f('idd_held_ma')} | "
          + (f"{min(held):.3f} .. {max(held):.3f}" if held else "none") + " |")
if bad:
    print("failed runs (no phase_err_deg): " + ", ".join(bad))
    sys.exit(1)
