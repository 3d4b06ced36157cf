"""Prints frequency, swing, phase spacing and the records of design review RV-10, RV-11 and RV-15 from what
`signoff sim ... tb_vco` printed (make tb), and names the netlist that ran (design review RV-19).

Usage: python3 benches/tb_summary.py build/tb.log [RUN]
The netlist is read from the cells.spice that signoff wrote into the run's folder, as tools/results_table.py
reads it: "extracted core" where the ring is the extraction (signoff's header line "* ring, extracted by"),
the other blocks being named as schematics; else "schematic". The folder is RUN/tb_vco/WHERE, RUN being
taken from signoff's line "... runs in RUN" when not given, WHERE the run's corner and parameters
("typ code=0.0 vsg=0.8" is typ_code_0.0_vsg_0.8); where that folder is not found, RUN/tb_vco/* when it
holds one run only. No cells.spice found: the netlist is said to be unknown, never assumed.
"""
import glob
import os
import re
import sys

text = open(sys.argv[1]).read()
run = sys.argv[2] if len(sys.argv) > 2 else None
if run is None:
    m = re.search(r"runs in (\S+)", text)
    run = m.group(1).rstrip(".") if m else None
names = [("f_ghz", "frequency", "GHz"), ("swing_min_mv", "least differential swing", "mV pk-pk"),
         ("phase_err_deg", "worst phase spacing error from 45 deg", "deg"), ("start_ns", "start-up", "ns"),
         ("idd_ma", "supply current", "mA"), ("div_ratio", "prescaler ratio", ""),
         ("idd_held_ma", "supply current with en low (RV-11)", "mA"),
         ("phases_valid_ns", "en to phases valid (RV-15)", "ns"),
         ("path_delay_mean_ps", "buffer path delay, mean of 8 (RV-10)", "ps"),
         ("path_delay_spread_ps", "buffer path delay, spread", "ps"),
         ("path_delay_sigma_ps", "buffer path delay, sample sigma", "ps")]


def netlist(where):
    """What ran, from the run's cells.spice (tools/results_table.py's reading)."""
    if run is None:
        return "netlist unknown: signoff named no run folder"
    cells = os.path.join(run, "tb_vco", re.sub(r"[ =]", "_", where), "cells.spice")
    if not os.path.isfile(cells):
        found = glob.glob(os.path.join(run, "tb_vco", "*", "cells.spice"))
        if len(found) != 1:
            return f"netlist unknown: no cells.spice for this run under {run}/tb_vco"
        cells = found[0]
    text = open(cells).read()
    blocks = re.findall(r"(?mi)^\.subckt\s+(\S+)", text)
    extracted = set(re.findall(r"(?m)^\* (\S+), extracted by", text))
    own = [b for b in blocks if not b.startswith("sg13g2_")]       # the kit's standard cells are its own
    schem = [b for b in own if b not in extracted]
    if "ring" in extracted:
        return "extracted core" + (f"; {', '.join(schem)} schematic" if schem else "")
    return "schematic" + (f": {', '.join(own)}" if own else "") + \
        (f"; {', '.join(sorted(extracted))} extracted" if extracted else "")


found = False
for line in text.splitlines():
    m = re.match(r"^tb_vco (\S+.*?): (.*)$", line)
    if not m:
        continue
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", m.group(2)))
    print(f"tb_vco at {m.group(1)} ({netlist(m.group(1))}):")
    for key, label, unit in names:
        print(f"  {label:40s} {values.get(key, 'no value'):>10s} {unit}")
    delays = [values.get(f"path_delay_ps_ph{k}", "-") for k in range(8)]
    print(f"  {'buffer path delays ph0..ph7':40s} {' '.join(delays)} ps")
    found = True
if not found:
    print("tb_vco printed no figures; see the log above")
    sys.exit(1)
