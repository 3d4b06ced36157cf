#!/usr/bin/env bash
# bandshift.sh (make bandshift): the band at codes 0, 16 and 31, vsg 0.8 V, at every corner, on the first cut's
# schematic core (tests/cases/first_cut_core.patch on a copy of cells/) and on the drawn core as extracted
# (signoff/jinvo.toml), then the table of both with the shift (tools/band_shift.py). 30 whole-macro runs.
set -euo pipefail
cd "$(dirname "$0")/.."
j=${JOBS:-$(nproc)}
rm -rf build/bandshift
mkdir -p build/bandshift/cells
cp cells/*.spice build/bandshift/cells/
(cd build/bandshift && patch -p1 -s < ../../tests/cases/first_cut_core.patch)
# The same configuration with the copied cells and no layout: the ring's [[cell]] block is left out.
python3 - > build/bandshift/first_cut.toml <<'PY'
import re
t = open("signoff/jinvo.toml").read()
t = re.sub(r'(?ms)^\[\[cell\]\]\nname = "ring"\n.*?(?=^\[)', "", t)
print(t.replace('schematic = "cells/{cell}.spice"', 'schematic = "build/bandshift/cells/{cell}.spice"'))
PY
pts=(--corner typ,slow,slow_cold,fast,fast_hot --samples 0 --at code=0,16,31 --at vsg=0.8 -j "$j")
# signoff sim exits non-zero where a row misses at a corner that these runs reach but the row does not bind
# (current, at the fast corners); band_shift.py then fails on any run that printed no frequency.
for run in schematic:build/bandshift/first_cut.toml extracted:signoff/jinvo.toml; do
  signoff sim "${run#*:}" tb_vco "${pts[@]}" --out "build/bandshift/${run%%:*}" > "build/bandshift/${run%%:*}.log" ||
    echo "bandshift: signoff sim ${run#*:} exited non-zero; see build/bandshift/${run%%:*}.log"
done
python3 tools/band_shift.py build/bandshift/schematic build/bandshift/extracted
