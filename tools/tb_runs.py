"""tb_runs -- the tb_vco run folders of a signoff sim output folder, for the tools that tabulate them
(tools/phases_corners.py, tools/tune_mc.py).

runs(RUN) lists, sorted by name, every run folder RUN/spec/tb_vco/NAME as (name, base, is_sample, text,
figures): base is NAME without its "_sample_K" suffix (the nominal run's name), text the folder's post.log
('' where there is none) and figures its "name = number" lines as {name: float}.
"""
import glob
import os
import re


def runs(run):
    out = []
    for d in sorted(glob.glob(os.path.join(run, "spec", "tb_vco", "*"))):
        name = os.path.basename(d)
        log = os.path.join(d, "post.log")
        text = open(log).read() if os.path.exists(log) else ""
        figs = {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}
        out.append((name, name.split("_sample_")[0], "_sample_" in name, text, figs))
    return out


def grouped(run):
    """runs(RUN) by base, sorted: [(base, {"nominal": figures or None, "samples": [(name, text, figures)]})]."""
    groups = {}
    for name, base, is_sample, text, figs in runs(run):
        grp = groups.setdefault(base, {"nominal": None, "samples": []})
        if is_sample:
            grp["samples"].append((name, text, figs))
        else:
            grp["nominal"] = figs
    return sorted(groups.items())
