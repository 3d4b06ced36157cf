"""Prints the README's table of the band on the schematic and on the extracted core (markdown).

Usage: python3 tools/band_shift.py SCHEMATIC_RUN EXTRACTED_RUN [LABEL_A LABEL_B]
LABEL_A and LABEL_B name the two runs in the table's header (default: schematic, extracted), for two runs
of other netlists (the buffers' cuts, say). Each run folder is the --out folder of `signoff sim ... tb_vco --corner typ,slow,slow_cold,fast,fast_hot
--samples 0 --at code=0,16,31 --at vsg=0.8` (make bandshift runs both): the frequency f_ghz of the whole macro
from the DC point at codes 0, 16 and 31, vsg 0.8 V, read from each run's post.log. The schematic run is the
configuration of the first cut's core (cells/ring.spice with its 10 fF wire estimates and the 3.6 um fixed
MIM), the reference whose C0 the trim aims at (design review RV-7).
"""
import os
import re
import sys

CORNERS = ["typ", "slow", "slow_cold", "fast", "fast_hot"]
CODES = [0, 16, 31]


def freq(run, corner, code):
    log = os.path.join(run, "spec", "tb_vco", f"{corner}_code_{code}.0_vsg_0.8", "post.log")
    m = re.search(r"(?m)^f_ghz = ([0-9.eE+-]+)", open(log).read()) if os.path.exists(log) else None
    if not m:
        sys.exit(f"band_shift: no f_ghz in {log}")
    return float(m.group(1))


sch, ext = sys.argv[1], sys.argv[2]
la, lb = (sys.argv[3], sys.argv[4]) if len(sys.argv) > 4 else ("schematic", "extracted")
print("| corner | " + " | ".join(f"f({c}) {la}, {lb}, shift" for c in CODES) + " |")
print("|---|" + "---|" * len(CODES))
for corner in CORNERS:
    cells = []
    for c in CODES:
        a, b = freq(sch, corner, c), freq(ext, corner, c)
        cells.append(f"{a:.4f}, {b:.4f} GHz, {(b / a - 1) * 100:+.1f}%")
    print(f"| {corner} | " + " | ".join(cells) + " |")
